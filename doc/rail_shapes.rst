Rail shapes
===========

The bench DLDO updates its pass devices on a clock edge, so on the droop bench the rail's
minimum always falls right after a sample instant and the holder nearly catches it. The
rail_shape bench (``bench/rail_shape.sp``) drives the rail of the whole circuit from a PWL
source instead, so that the minimum can lie between two samples and the rail can recover
fast. It prints the code against the rail's continuous minimum and against the best sample,
the lowest rail value at the instants that the holder sampled. The difference between the two
is the sampling loss of the architecture, and what remains is the error of the circuit.

Bench
-----

The supplies, clock, controls and the ``horde`` instance are those of the droop bench, and
both decks read the capture measurements from ``bench/capture_measure.spice`` (tested by
``tests/test_capture_measure.py``). The linear
rail source (``shape`` = 0) is 1.0 V until 60 ns, falls linearly to ``1.0 - depth`` at the
minimum, and recovers linearly at ``recovery`` back to 1.0 V. It drives the rail through 0.5 ohm into 1 nF, as in the hold
bench, which rounds the corner within 0.5 ns. The source resistance and the decoupling are
board-level parts with no kit device, so they are plain elements; the clock, the controls and
``trig`` go through kit cells. ``trig`` is the 25 mV out-of-regulation flag, registered on
``clk`` by a kit flip-flop.

=============== ======= =============================================================
Parameter       Default Meaning
=============== ======= =============================================================
``depth``       0.3     droop of the source, in V
``delay``       5       time from the clock edge to the source's minimum, in ns
``fall_edge``   0       0: minimum after the rising edge at 170.05 ns, 1: after the
                        falling edge at 180.05 ns
``recovery``    5       recovery slope, in mV/ns
``shape``       0       0: linear fall and recovery, 1: parabola, 2: raised cosine
                        ("Flat-bottomed droops")
``span``        300     flat shapes: time from the start of the fall to the minimum,
                        in ns
=============== ======= =============================================================

The fall takes 113 to 127 ns, about 0.5 mV/ns for a 60 mV droop and 2.5 mV/ns for 300 mV. The
source impedance shifts the rail's minimum by up to 0.2 ns past the source's.

A sample instant is a mid-swing fall of ``track_a`` or ``track_b`` between the start of the
droop and ``droop_done``, and the rail is interpolated to it (``bench/best_sample.spice``,
tested by ``tests/test_best_sample.py``). The track signal falls 0.3 ns (ff_hot) to 0.55 ns
(ss_cold) after the edge of the bench clock, so ``min_after_sample_ns`` is 0.15 to 0.55 ns
below ``delay``, and the 3 ns shapes have their minimum 2.5 to 2.9 ns after a sample instant.

====================== ===========================================================
Figure                 Meaning
====================== ===========================================================
rail_min_v             continuous rail minimum
best_sample_v          lowest rail value at a sample instant
held_v                 held value at ``droop_done``
code                   output code, read as ``(code + 0.5) * 4 mV``
code_error_mv          code against the true minimum, magnitude
code_error_sample_mv   code against the best sample, magnitude
code_signed_mv         code minus true minimum
code_sample_signed_mv  code minus best sample: the circuit's part
sampling_loss_mv       best sample minus true minimum: the architecture's part
stored_error_mv        held value against the true minimum, magnitude
stored_error_sample_mv held value against the best sample, magnitude
conversion_error_mv    code against the held value at DAC sampling
min_after_sample_ns    true minimum after the last sample instant before it
done_delay_ns          ``droop_done`` after the true minimum
judged_higher_min_mv   lowest rail difference, fresh sample minus holder at their
                       sample instants, of a slot judged higher before
                       ``droop_done``; below 0 a lower sample was kept out
judged_lower_max_mv    highest such difference of a slot judged lower; above 0 a
                       higher sample was taken
====================== ===========================================================

The signed code error is the sum of the two parts, ``code_signed_mv = sampling_loss_mv +
code_sample_signed_mv``.

Results
-------

Drawn core
~~~~~~~~~~

300 mV, 5 ns after a rising edge, the bench's default shape, on the tree of 8062e81 with
sample_hold and comparator from their extracted layouts and the other blocks from their
schematics, nominal matching, no solver option beyond ``rshunt``: ``signoff sim
signoff/horde.toml rail_shape --at delay=5 --at depth=0.3`` at each corner (tt with ``--at
logic_gates=1,0``). The operating-point path is read from each run's log. CPU time is user time
of ``signoff sim``; the two tt runs ran together and took 19.0 CPU-minutes between them, of
which the co-simulated one took about 4.2, as when it ran alone.

.. list-table::
   :header-rows: 1

   * - Corner, controller
     - Operating point
     - CPU (min)
     - Code
     - Code minus true minimum (mV)
     - Sampling loss (mV)
     - Code minus best sample (mV)
     - Held minus best sample (mV)
     - Held minus true minimum (mV)
     - Conversion error (mV)
     - ``droop_done`` after minimum (ns)
   * - tt, kit cells
     - dynamic gmin stepping
     - about 14.8
     - 178
     - +12.93
     - 12.06
     - +0.87
     - +0.52
     - +12.58
     - 0.26
     - 35.36
   * - tt, co-simulated
     - dynamic gmin stepping
     - about 4.2
     - 178
     - +12.91
     - 12.15
     - +0.76
     - +0.53
     - +12.68
     - 0.14
     - 35.07
   * - ss_cold, co-simulated
     - failed: dynamic gmin, true gmin and source stepping, then "Transient op failed,
       timestep too small"
     - 0.5
     -
     -
     -
     -
     -
     -
     -
     -
   * - ff_hot, co-simulated
     - dynamic gmin stepping
     - 3.6
     - 179
     - +16.93
     - 12.42
     - +4.51
     - +0.35
     - +12.77
     - 4.05
     - 35.07

The true minimum is 0.70107 to 0.70109 V in the runs that ran through, 4.73 to 4.87 ns after the
last sample instant. The code misses the 8 mV limit against the true minimum at every corner, as
on the schematic below, and the sampling loss is 12.1 to 12.4 mV of it. At ff_hot the code is
4.51 mV above the best sample, most of it in the conversion (4.05 mV). The ss_cold case has no
figures; its failure and the trials on it are in "Rail shape bench: DC state of the whole
circuit". The other shapes of ``make rail-shapes`` were not run on the drawn core.

Schematic, 22d9c8b
~~~~~~~~~~~~~~~~~~

The figures below are from schematic runs at nominal matching (no layout was drawn then), made
by the ``signoff sim`` lines of ``make rail-shapes`` with the benches of commit 22d9c8b. At
ss_cold and ff_hot the controller runs co-simulated, and a run took 3.3 to 4.0 CPU-minutes.
At tt the controller is kit-cell transistors, the run has ``pivots`` = 1, and it took 15.4
CPU-minutes. Every shape has a 5 mV/ns recovery. The split columns are the architecture's part
(sampling loss, best sample minus true minimum) and the circuit's part (code minus best
sample), and they add up to the code minus the true minimum.

.. list-table::
   :header-rows: 1
   :widths: 8 16 7 8 8 6 8 8 8 8 8 7

   * - Corner
     - Shape
     - Minimum after sample (ns)
     - True minimum (V)
     - Best sample (V)
     - Code
     - Code minus true minimum (mV)
     - Architecture: sampling loss (mV)
     - Circuit: code minus best sample (mV)
     - Held minus best sample (mV)
     - Held minus true minimum (mV)
     - ``droop_done`` after minimum (ns)

   * - ss_cold
     - 60 mV, 3 ns after rising
     - 2.50
     - 0.9403
     - 0.9416
     - 235
     - +1.75
     - 1.32
     - +0.42
     - -0.18
     - +1.14
     - 37.4
   * - ss_cold
     - 60 mV, 5 ns after rising
     - 4.53
     - 0.9402
     - 0.9426
     - 235
     - +1.77
     - 2.36
     - -0.59
     - -0.21
     - +2.15
     - 35.3
   * - ss_cold
     - 60 mV, 7 ns after rising
     - 6.47
     - 0.9403
     - 0.9436
     - 235
     - +1.74
     - 3.31
     - -1.57
     - -0.18
     - +3.14
     - 33.4
   * - ss_cold
     - 300 mV, 3 ns after rising
     - 2.68
     - 0.7011
     - 0.7079
     - 177
     - +8.94
     - 6.82
     - +2.12
     - +1.27
     - +8.08
     - 37.2
   * - ss_cold
     - 300 mV, 5 ns after rising
     - 4.66
     - 0.7010
     - 0.7130
     - 179
     - +16.97
     - 11.93
     - +5.04
     - +1.23
     - +13.16
     - 35.2
   * - ss_cold
     - 300 mV, 7 ns after rising
     - 6.62
     - 0.7011
     - 0.7148
     - 177
     - +8.91
     - 13.72
     - -4.81
     - -3.01
     - +10.71
     - 43.2
   * - ss_cold
     - 60 mV, 5 ns after falling
     - 4.57
     - 0.9402
     - 0.9424
     - 235
     - +1.77
     - 2.19
     - -0.42
     - -0.20
     - +1.99
     - 35.3
   * - ff_hot
     - 60 mV, 3 ns after rising
     - 2.73
     - 0.9403
     - 0.9417
     - 235
     - +1.75
     - 1.44
     - +0.30
     - -0.94
     - +0.50
     - 37.2
   * - ff_hot
     - 60 mV, 5 ns after rising
     - 4.74
     - 0.9403
     - 0.9427
     - 235
     - +1.75
     - 2.46
     - -0.71
     - -0.96
     - +1.49
     - 35.2
   * - ff_hot
     - 60 mV, 7 ns after rising
     - 6.74
     - 0.9402
     - 0.9437
     - 235
     - +1.75
     - 3.44
     - -1.69
     - -0.99
     - +2.45
     - 33.2
   * - ff_hot
     - 300 mV, 3 ns after rising
     - 2.90
     - 0.7011
     - 0.7085
     - 177
     - +8.94
     - 7.42
     - +1.52
     - +0.50
     - +7.92
     - 37.1
   * - ff_hot
     - 300 mV, 5 ns after rising
     - 4.84
     - 0.7011
     - 0.7136
     - 179
     - +16.89
     - 12.44
     - +4.45
     - +0.51
     - +12.95
     - 35.1
   * - ff_hot
     - 300 mV, 7 ns after rising
     - 6.84
     - 0.7011
     - 0.7138
     - 177
     - +8.92
     - 12.76
     - -3.83
     - -2.90
     - +9.86
     - 43.1
   * - ff_hot
     - 60 mV, 5 ns after falling
     - 4.76
     - 0.9402
     - 0.9425
     - 235
     - +1.76
     - 2.27
     - -0.51
     - -1.07
     - +1.20
     - 35.2
   * - ff_hot
     - 300 mV, 5 ns after falling
     - 4.86
     - 0.7010
     - 0.7125
     - 179
     - +16.97
     - 11.51
     - +5.45
     - +0.33
     - +11.84
     - 35.1
   * - tt
     - 300 mV, 5 ns after rising
     - 4.84
     - 0.7011
     - 0.7132
     - 178
     - +12.90
     - 12.11
     - +0.79
     - +0.81
     - +12.92
     - 35.3

Misses and failed runs
----------------------

The code error limit of the specification, 8 mV against the true minimum, is missed by every
300 mV shape: 8.94, 16.97 and 8.91 mV at 3, 5 and 7 ns after a rising edge at ss_cold, 8.94,
16.89 and 8.92 mV at ff_hot, 16.97 mV 5 ns after a falling edge at ff_hot, and 12.90 mV 5 ns
after a rising edge at tt. The sampling loss alone is 6.82 to 13.72 mV of it. Against the best
sample the code error is 5.45 mV at most, within the limit.

The stored-error limit, 3 mV against the true minimum, is missed by every 300 mV shape (7.92
to 13.16 mV, 12.92 mV at tt) and by the 60 mV shape 7 ns after a rising edge at ss_cold
(3.14 mV). Against the best sample the held value is within 1.3 mV, except on the 5 mV/ns
recovery: 7 ns after a rising edge at 300 mV it lies 3.01 mV (ss_cold) and 2.90 mV (ff_hot)
below the best sample, because the holder caught the rail about 0.6 ns before the mid-swing
fall of its track signal. That part is the circuit's, and at ss_cold it alone reaches 3.01 mV
against the 3 mV of the limit.

The 300 mV shape 5 ns after a falling edge at ss_cold stopped in ngspice with "timestep too
small" at 325.7 ns, during the conversion, and has no figures. It is a failure of the target,
not a skipped case. With ``pivots`` = 1, a parameter the bench then had for tighter pivots,
its operating point failed.

On the drawn core (8062e81), the default shape at ss_cold fails its operating point and has
no figures (see Drawn core above).

A 10 ns sampler loses the fall slope times the time from the last sample to the minimum, or
the recovery slope times the time to the next sample, whichever is less. At 2.5 mV/ns down and
5 mV/ns up that is 12 to 14 mV near the middle of the slot, so the specification's 8 mV
against the continuous minimum cannot hold on such a rail whatever the circuit does. The 60 mV
shapes lose 1.3 to 3.4 mV, and their code error stays at 1.74 to 1.77 mV.

Flat-bottomed droops
--------------------

Bench
~~~~~

``shape`` = 1 gives a parabola, ``1.0 - depth + depth * u^2``, and ``shape`` = 2 a raised
cosine, ``1.0 - depth + depth * (1 - cos(pi * u)) / 2``, with ``u = |t - tmin| / span``: the
fall starts ``span`` ns before the minimum and the recovery mirrors it. The PWL source has 35
points at ``u`` = 0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3 and then every
0.1, generated in the deck from ``.param`` expressions; a chord of a parabola has the slope of
its middle. The minimum lies ``delay`` ns after the first clk edge (``fall_edge`` picks rising
or falling) that lets the fall start at 60 ns or later: 375.05 ns for 300 ns, 575.05 ns for
500 ns and 775.05 ns for 700 ns, at ``delay`` = 5 after a rising edge. ``trig`` rises when the
source has fallen 25 mV, and the transient runs to 1.6 us (it stops at ``ready``). Source
impedance and decoupling are those of the linear shapes, and the linear shapes are unchanged.

Near its minimum the rail is ``vmin + k * (t - tmin)^2`` with ``k = depth / span^2``
(parabola) or ``2.47 * depth / span^2`` (raised cosine).

When ``droop_done`` comes early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``droop_done`` rises about 40 ns after the holder's sample when the three samples after it are
judged higher (tt, 50 mV over 500 ns: holder sampled at 490.4 ns, ``droop_done`` at 530.4 ns).
With a decision bias ``b`` toward keeping the holder, a fresh sample is judged higher unless it
lies ``b`` below the holder. On the parabola the third sample after a holder ``x`` ns before the
minimum lies ``k * (60 x - 900)`` below it, so ``droop_done`` can come before the minimum once
``k < b / 1500`` (mV and ns), and then up to about ``(b / k + 900) / 60 - 40`` ns early,
depending on the phase. The held value stays within about ``b`` of the true minimum; the early
flag is a timing miss.

================================ ============================= ==============================
Bias ``b``                       Parabola can come early for   Raised cosine
================================ ============================= ==============================
+1.4 mV (ff_hot, drawn core)     span > 231 ns at 50 mV,       span > 363 ns at 50 mV
                                 > 401 ns at 150 mV
+0.8 mV (tt, drawn core)         span > 306 ns at 50 mV,       span > 481 ns at 50 mV
                                 > 530 ns at 150 mV
+0.1 mV (the target)             span > 866 ns at 50 mV,       span > 1.36 us at 50 mV
                                 > 2.1 us at 300 mV
================================ ============================= ==============================

Any bias toward keeping leaves a flat enough bottom early. A bias ``s`` toward a swap does not,
but after the minimum the holder then follows the rail while it rises less than ``s`` a slot,
for about ``(s / k + 100) / 20`` ns: at 0.1 mV and ``k`` = 2e-4 mV/ns^2 (50 mV over 500 ns)
that is 30 ns more ``droop_done`` delay, which takes the 25 to 36 ns seen below to the 60 ns of
the specification, and 0.2 mV more held value. The flat shapes leave little room either way.

Results
~~~~~~~

Drawn core of 31084cb (sample_hold and comparator from their extracted layouts, the other
blocks from their schematics), nominal matching, ``delay`` = 5 after a rising edge: ``signoff
sim signoff/horde.toml rail_shape --corner C --at shape=S --at depth=D --at span=W``,
co-simulated controller (``--at logic_gates=0`` at tt). ``make rail-shapes-flat`` runs these
cases at the three corners. The judged columns are missing where the run predates them in the
deck; for the tt 50 mV, 500 ns case they are read from a scratch copy of its run folder
(note "Capture decision bias from the swap step on the drawn core"). CPU time is user time of
``signoff sim``, shared evenly where two runs went together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shape
     - True minimum (V, ns)
     - ``droop_done`` after minimum (ns)
     - Held minus true minimum (mV)
     - Held minus best sample (mV)
     - Code minus true minimum (mV)
     - Judged higher, lowest (mV)
     - Judged lower, highest (mV)
     - CPU (min)
   * - tt
     - parabola, 50 mV over 300 ns
     - 0.94996, 374.6
     - +25.7
     - -1.07
     - -1.12
     - -3.96
     -
     -
     - 4.9
   * - tt
     - parabola, 50 mV over 500 ns
     - 0.95000, 574.6
     - **-44.2**
     - -1.01
     - -1.63
     - -0.00
     - -0.86
     - -0.80
     - 5.8
   * - tt
     - parabola, 50 mV over 700 ns
     - stopped
     - ``droop_done`` at 660.3 ns, 115 ns before the source's minimum
     -
     -
     -
     -
     -
     - 5.8
   * - tt
     - parabola, 150 mV over 300 ns
     - 0.84996, 374.6
     - +35.8
     - -1.04
     - -1.12
     - -3.96
     -
     -
     - 4.9
   * - tt
     - raised cosine, 50 mV over 500 ns
     - 0.94996, 574.6
     - +5.7
     - -0.50
     - -0.56
     - +0.04
     - -0.90
     - -0.12
     - 7.4
   * - ff_hot
     - parabola, 50 mV over 300 ns
     - 0.94996, 374.0
     - **-3.7**
     - -0.50
     - -0.67
     - +0.04
     - -1.43
     - -1.33
     - 4.2
   * - ff_hot
     - parabola, 50 mV over 500 ns
     - 0.95000, 574.5
     - **-74.3**
     - -0.71
     - -2.18
     - -0.00
     - -1.40
     - -0.91
     - 4.6
   * - ff_hot
     - parabola, 150 mV over 300 ns
     - 0.84997, 374.0
     - +26.3
     - -1.00
     - -1.08
     - +4.03
     - -1.03
     - -1.33
     - 4.2
   * - ff_hot
     - raised cosine, 50 mV over 500 ns
     - 0.94997, 570.9
     - **-20.6**
     - -1.52
     - -2.17
     - +0.03
     - -1.55
     - -0.85
     - 7.0

The 50 mV over 700 ns case at tt stopped in ngspice with "timestep too small" at 984.9 ns
(trouble with node ``clk``), during the conversion, and has no figures beyond the time of
``droop_done``; it is a failure of the target, not a skipped case. ss_cold was tried once, on
the drawing of the attempt in the note above (50 mV over 500 ns): its operating point failed,
as on the linear shapes ("Rail shape bench: DC state of the whole circuit"), 0.75
CPU-minutes. No kit-cell tt run was made on this drawing; the one kit-cell run (29.7
CPU-minutes) is on the attempt's drawing and stands in the note.

Misses: ``droop_done`` comes before the true minimum on the parabola 50 mV deep over 500 ns at
tt (44.2 ns) and ff_hot (74.3 ns), over 300 ns at ff_hot (3.7 ns), and on the raised cosine 50
mV deep over 500 ns at ff_hot (20.6 ns), against the specification's "never before it"; the
raised cosine at tt came 5.7 ns after. The held value stays within 1.6 mV of the true minimum
in every case that ran through, within the 3 mV limit, and 0.5 to 1.6 mV below it, from the
same swap step. Fresh samples 0.90 mV (tt) and 1.55 mV (ff_hot) below the holder were judged
higher; the decision bias at equal levels on the drawn core is not one figure but varies from
slot to slot, up to about +0.9 mV at tt and +1.5 mV at ff_hot, against the 0.1 mV aimed at
(at tt one sample only 0.12 mV below was taken). It is not fixed (note "Capture decision bias
from the swap step on the drawn core", three attempts).

The drawn trim of that note's attempt 3 (2.29 um square and 5.88/0.5 um) gave, on the parabola
50 mV over 500 ns at ff_hot (``signoff sim``, extracted sample_hold and comparator),
``droop_done`` +36.3 ns, stored error 0.31 mV and judged -0.081 and +0.0001 mV (7.7
CPU-minutes); its tt deck failed the operating point with both controller views. It was taken
back: in the clean-clone CI run of it a hold run stopped (note, attempt 3), and the trim is
2.66 um and 4/0.5 um again, with the figures above. On attempt 2's scratch netlist the same case at tt
(kit-cell controller) came 66.0 ns after the minimum, 6 ns past the specification's 60 ns, and
the raised cosine 50 mV over 500 ns at ff_hot 56.3 ns after it.

Fresh-clone runs of the make targets
------------------------------------

``make rail-shapes`` ran on a fresh clone of a9521e5 and ``make rail-shapes-flat`` on one of
d9ab14d, the tree of the clean-clone CI run (drawn core, 1.2 and 0.8 CPU-hours of user time;
the first was held stopped for 38 minutes while CI used the machine, and two of its ff_hot runs
then passed their 30-minute time-out). Both targets exit non-zero.

=================================== ===========================================================
Case                                Result
=================================== ===========================================================
linear, ss_cold, all eight          operating point fails, as above
linear, tt, kit-cell controller     dynamic gmin stepping, then "timestep too small" at
                                    464.6 ns, in the conversion
linear, tt, co-simulated            operating point fails (it had converged on 8062e81)
linear, ff_hot                      source stepping; 3 ns, 60 mV: code error 1.75 mV, stored
                                    0.43 mV, ``droop_done`` 37.2 ns; 3 ns, 300 mV: 8.94 and
                                    7.93 mV, 37.0 ns; 5 ns, 300 mV: 12.93 and 12.95 mV, 35.0 ns;
                                    falling edge, 60 mV: 1.77 and 1.24 mV, 35.2 ns; 5 ns, 60 mV
                                    and falling edge, 300 mV: "timestep too small" at 564.1
                                    and 544.1 ns, in the conversion
flat, tt and ss_cold, co-simulated  operating point fails in all eight
flat, ff_hot                        parabola 50 mV over 300 ns: ``droop_done`` -3.70 ns, stored
                                    0.49 mV; over 500 ns: -74.3 ns, 0.72 mV; 150 mV over 300 ns:
                                    +26.3 ns, 1.00 mV; raised cosine 50 mV over 500 ns: -3.69 ns,
                                    0.63 mV
=================================== ===========================================================

The stops in the conversion are not traced (Conversion stops in ngspice). The droop runs of
CI all went through. Listed under ``rail_shapes`` in ``signoff/pending``.
