Capture decision bias from the swap step on the drawn core
==========================================================

On a flat-bottomed droop ``droop_done`` rose before the rail's true minimum: the parabola
50 mV deep over 500 ns at tt and ff_hot, over 300 ns at ff_hot, and the raised cosine 50 mV
deep over 500 ns at ff_hot (rail_shape bench, "Flat-bottomed droops" in "Rail shapes"). A
fresh sample up to 0.90 mV (tt) and 1.55 mV (ff_hot) below the holder in rail terms was judged
higher, so three higher slots came while the rail was still falling.

Cause
-----

A scratch copy of the tt run folder of that case (co-simulated controller, sample_hold and
comparator extracted, the same netlist with a ``write`` added, 5.0 CPU-minutes) shows each
slot from 380 to 530 ns. Read 9 ns after the edge, against the rail at the node's own sample
instant:

================================ ===================== =======================================
Fresh sample                     Hold node minus rail  Slots
================================ ===================== =======================================
became the holder (swap)         -1.07 to -1.43 mV     7
stayed fresh (judged higher)     -0.10 to -0.56 mV     10
================================ ===================== =======================================

So the swap itself takes about 1 mV more from the new holder than sampling does, and every
fresh sample after it is compared with a holder that sits 1 mV low. The same step leaves the
held value about 1 mV below the rail's minimum in these runs. The flip came between
rail differences of -0.86 mV (kept) and -0.80 mV (swapped). In the slots that kept the
holder the hold-node difference 9 ns after the edge, fresh minus holder, lay between -0.48 and
+1.05 mV, so the comparison itself leans up to about 0.5 mV toward keeping in some slots. The
comparator's kick dips both hold nodes by about 24 mV while it decides; in the slots at 510
and 520 ns the fresh node read 0.4 to 0.7 mV lower against the holder during the decision than
before and after it.

The mux charge trim ("Mux charge at holder swaps") was fitted on the pedestal bench,
where ``buf_in`` is a 90 fF capacitor and the comparator sits in reset. In the whole circuit
``buf_in`` is the buffer's input, and the new holder loses about 1 mV more.

Attempts
--------

Figures from rail_shape runs, ``signoff sim signoff/horde.toml rail_shape --corner C --at
shape=1 --at depth=D --at span=W``, co-simulated controller unless named, sample_hold and
comparator extracted. ``judged_higher_min_mv`` is the lowest fresh-minus-holder rail difference
judged higher, ``judged_lower_max_mv`` the highest judged lower; the decision bias lies between
them, with the opposite sign.

1. Trim capacitor 2.66 to 2.94 um square on both sides (+1.55 um2, about +0.9 mV at 0.58 mV a
   um2), schematic and drawing. ``signoff run signoff/core.toml``: SIGNOFF PASS, hold_step
   0.149 to 0.178 mV, decision_time 2.24 ns at most (10.5 CPU-minutes). Pedestal bench at tt
   over 30 samples: ``pedestal_abs_mv`` 0.090 to 0.136 (0.5 mV limit) and ``mux_step_mv``
   +0.92 to +1.29, the extra millivolt showing there as the pedestal bench lacks the buffer
   (5.0 CPU-minutes). ss_cold on the rail_shape bench: operating point failed (0.75
   CPU-minutes).

   ============================ ============= ============= ============= =============
   Case                         Before:       Before:       Attempt 1:    Attempt 1:
                                judged higher judged lower  judged higher judged lower
                                min (mV)      max (mV)      min (mV)      max (mV)
   ============================ ============= ============= ============= =============
   ff_hot, 50 mV over 500 ns    -1.40         -0.91         -0.49         -0.41
   ff_hot, 50 mV over 300 ns    -1.43         -1.33         -0.34         -0.44
   ff_hot, 150 mV over 300 ns   -1.03         -1.33         -0.005        -0.35
   ff_hot, raised cosine, 50 mV -1.55         -0.85         -0.47         -0.12
   over 500 ns
   tt, 50 mV over 500 ns        -0.86 (1)     -0.80 (1)     +0.16 (2)     +0.36 (2)
   ============================ ============= ============= ============= =============

   (1) from the scratch copy above. (2) kit-cell controller (``logic_gates`` = 1): with the
   changed drawing the co-simulated tt deck fails its operating point (dynamic gmin, true gmin
   and source stepping, then "Transient op failed, timestep too small"), as "Rail shape bench:
   DC state of the whole circuit" describes for a change anywhere in the netlist.

   The bias at ff_hot near 0.95 V fell from about +1.4 to +0.45 mV, and near 0.85 V it lies
   between -0.35 and 0 mV. At tt near 0.95 V it went from about +0.8 to -0.36 mV or beyond, a
   bias toward a swap: a sample 0.36 mV above the holder was taken. On that case ``droop_done``
   came 95.9 ns after the minimum, against -44.2 ns before, and the held value 0.42 mV above
   it (kit-cell tt run, 29.7 CPU-minutes). The holder followed the rail up while it rose less
   than the bias a slot, as "When droop_done comes early" in "Rail shapes" sets out for a bias
   toward a swap. Other attempt-1 runs, ff_hot: 50 mV over 500 ns, ``droop_done`` -10.6 ns and
   held error 0.84 mV (5.2 CPU-minutes); 150 mV over 300 ns, +36.3 ns and 0.035 mV (4.2);
   raised cosine 50 mV over 500 ns, +16.3 ns and 0.33 mV, judged -0.47 and -0.12 mV (6.1);
   50 mV over 300 ns, +26.3 ns and 0.51 mV (5.3).

   Between tt and ff_hot the swap step differs by about 0.85 mV at 0.95 V, and between 0.85
   and 0.95 V at ff_hot by about 0.5 mV; a capacitor shifts every corner and level alike, so no
   size of it brings both corners within 0.1 mV. A larger PMOS part of the trim (0.5 mV a um
   at 0.65 V, 1.0 mV at 0.955 V on the pedestal bench) changes with level and threshold, and
   ("Bootstrap wiring on the drawn sample_hold") would have to take the spread; it needs the trim refitted in the whole circuit at three
   corners, and ss_cold cannot run there yet. Not tried. The drawing and the schematic are
   back at 2.66 um: the attempt moves the tt miss from early to late and changes the pedestal
   bench's ``mux_step_mv`` by a millivolt, with the droop and hold rows not rerun on it.

Not fixed: the decision bias is not within 0.1 mV at every corner, and ss_cold has no figure.
The slot bench still cannot place the
bias on the drawn core ("Capture timing: decision bias between holder and fresh sample", "On
the extracted core").
