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

Runs on this tree before attempts 2 and 3 (0ca4c67, trim 2.66 um square and 4/0.5 um),
ff_hot: parabola 50 mV over 500 ns, judged -1.40 and -0.90 mV, ``droop_done`` -74.3 ns, stored
error 0.72 mV (5.5 CPU-minutes); raised cosine 50 mV over 500 ns, -1.55 and -0.85 mV, -3.69 ns,
0.63 mV (6.2). Pedestal bench at tt over 30 samples: ``pedestal_abs_mv`` 0.087 to 0.140 and
``mux_step_mv`` -0.27 to +0.42 at 0.955 V, 0.091 to 0.144 and -0.41 to +0.11 at 0.85 V (14.4
CPU-minutes for both levels).

Attempts 2 and 3 were sized on scratch copies of a tt pedestal run folder (extracted
sample_hold, nominal matching; ff_hot by its models, 85 C and 1.26 V in the same deck, about
0.3 CPU-minutes a run). Each figure is the mean of the two swap steps, ``hold_b`` and ``hold_a``:

=========================== ========== ========== ========== ==========
Trim, both sides            tt, 0.85 V tt, 0.955  ff_hot,    ff_hot,
                            (mV)       V (mV)     0.85 V     0.955 V
=========================== ========== ========== ========== ==========
2.66 um, 4 um (before)      -0.09      +0.06      -0.17      -0.11
2.66 um, 6 um               +1.53      +2.02      +1.90      +2.34
3.0 um, 4 um                +0.97      +1.12      +0.95      +1.01
2.2 um, 6.1 um (attempt 2)  +0.37      +0.88      +0.70      +1.17
2.29 um, 5.9 um                        +0.91                 +1.16
=========================== ========== ========== ========== ==========

Per um of PMOS width 0.81 and 0.98 mV at tt, 1.03 and 1.23 mV at ff_hot (0.85 and 0.955 V); per
um2 of capacitor 0.55 mV at tt, 0.58 mV at ff_hot. The PMOS gives 0.25 mV a um more at ff_hot,
the capacitor about the same at both.

2. PMOS 4 to 6.1/0.5 um and capacitor 2.66 to 2.2 um square, both sides, scratch: the sizes
   edited in the extracted netlist of the run folders. The sizes solve, with the coefficients
   above, for +0.83 mV more returned at tt and +1.3 mV at ff_hot near 0.95 V (the bias before
   at tt, and attempt 1's +0.45 mV left at ff_hot plus its 0.9 mV); the pedestal bench gave
   +0.83 and +1.28 mV over the trim before.

   ========================================= ======== ======== ========= ======== =======
   Case                                      Judged   Judged   Done      Stored   CPU
                                             higher,  lower,   delay     error    (min)
                                             lowest   highest  (ns)      (mV)
                                             (mV)     (mV)
   ========================================= ======== ======== ========= ======== =======
   ff_hot, parabola, 50 mV over 500 ns       -0.081   +0.0001  +36.3     0.29     7.3
   ff_hot, raised cosine, 50 mV over 500 ns  -0.002   +0.094   +56.3     0.17     8.0
   tt, parabola, 50 mV over 500 ns, kit-cell +0.040   +0.119   **+66.0** 0.12     36.5
   controller (``logic_gates`` = 1)
   ========================================= ======== ======== ========= ======== =======

   At ff_hot the bias at equal levels is within 0.1 mV on both shapes. At tt it lies toward a
   swap by 0.04 to 0.12 mV: a sample 0.12 mV above the holder was taken, one 0.04 mV above was
   judged higher. The held value is 0.12 mV below the true minimum, and ``droop_done`` comes
   66.0 ns after it, 6 ns past the three capture clocks (60 ns) of the specification: with
   ``k`` = 2e-4 mV/ns^2 a bias of 0.1 mV toward a swap adds about 30 ns to the 36 ns of an
   unbiased decision ("When droop_done comes early" in "Rail shapes"). The tt spread left is
   about 0.1 mV against ff_hot, in the direction that more PMOS with less capacitor would take.

   Not drawn: in row R0 a 6.1 um PMOS ring would reach the vss rail.

3. PMOS 5.88/0.5 um, the widest whose ring keeps the 0.22 um of rule M1.e to the vss rail of
   R0 (5.9 um failed it at 0.20 um), and capacitor 2.29 um square, refitted on the pedestal
   bench to attempt 2's returns (5.9 um and 2.29 um: +0.91 and +1.16 mV at 0.955 V against
   +0.88 and +1.17 mV). Schematic and drawing; DRC and LVS pass.

   ========================================= ======== ======== ========= ======== =======
   Case                                      Judged   Judged   Done      Stored   CPU
                                             higher,  lower,   delay     error    (min)
                                             lowest   highest  (ns)      (mV)
                                             (mV)     (mV)
   ========================================= ======== ======== ========= ======== =======
   scratch, 5.9 um: ff_hot, parabola, 50 mV  -0.081   +0.0001  +36.3     0.29     7.6
   over 500 ns
   scratch, 5.9 um: ff_hot, raised cosine,   -0.002   +0.094   +56.3     0.19     8.0
   50 mV over 500 ns
   scratch, 5.9 um: tt, parabola, kit-cell,  none     none     none      none     2.3
   operating point failed
   drawn: ff_hot, parabola, 50 mV over       -0.081   +0.0001  +36.3     0.31     7.7
   500 ns
   drawn: tt, parabola, kit-cell, operating  none     none     none      none     2.1
   point failed
   drawn: tt, parabola, co-simulated,        none     none     none      none     0.6
   operating point failed
   ========================================= ======== ======== ========= ======== =======

   The tt decks failed by dynamic gmin, true gmin and source stepping, then "Transient op
   failed, timestep too small", as "Rail shape bench: DC state of the whole circuit" describes
   for a change anywhere in the netlist; not worked on. Attempt 3 has no tt figure: on the
   pedestal bench it returns 0.03 mV more than attempt 2 at tt and 0.01 mV less at ff_hot, so
   its tt bias toward a swap is expected a few hundredths of a millivolt above attempt 2's
   0.12 mV, and ``droop_done`` a little later than 66 ns.

   Checks of the drawing: ``signoff run signoff/core.toml`` SIGNOFF PASS, hold_step 0.163,
   0.149 and 0.178 mV at tt, ss_cold and ff_hot, decision_time 2.24 ns at most (12.1
   CPU-minutes). Pedestal bench at tt over 30 samples, 0.955 V: ``pedestal_abs_mv`` 0.094 to
   0.141 (0.5 mV limit), ``mux_step_mv`` +0.88 to +1.22, the millivolt that the whole circuit
   loses beyond this bench, settle 4.19 to 4.42 ns (6.3 CPU-minutes). Droop bench at ff_hot,
   60 mA: code error 0.85 mV, stored error 0.51 mV, ``droop_done`` 40.1 ns, 8 SAR strobes, 301
   uA; with ``dldo_fall`` = 1, 1.57 mV, 0.36 mV and 39.9 ns (10.8 CPU-minutes for both).

   The clean-clone ``.ci/run`` of attempt 3 (4473925, 37.6 minutes on 8 cores, 233.3
   CPU-minutes) failed: the hold run at ss_cold, 85 C, 0.955 V held stopped with "timestep too
   small" at 523.9 ns, inside the conversion's decisions (the kind of stop of "Conversion stops
   in ngspice"), and the three tt droop runs with the kit-cell controller found their operating
   point only by source stepping and took 28.7 to 29.6 minutes each against about 21. Every
   other row was met: core SIGNOFF PASS. Attempt 3 was taken back; the trim is 2.66 um square
   and 4/0.5 um again.

Not fixed, after three recorded attempts. Attempt 3 brought the decision bias at equal levels
within 0.1 mV at ff_hot on both 500 ns shapes, but at tt attempt 2 left a bias toward a swap of
up to 0.12 mV and ``droop_done`` 66.0 ns after the minimum of the parabola 50 mV over 500 ns,
6 ns late against the specification; attempt 3 has no tt figure and ss_cold none; the 300 ns
shapes and the 150 mV depth near 0.85 V, where the PMOS returns about 0.2 mV less than at
0.95 V at ff_hot, were not rerun, and the drawn attempt stopped a CI hold run. The slot bench still cannot place the bias on the drawn core ("Capture timing:
decision bias between holder and fresh sample", "On the extracted core").
