Design review
=============

The plan was reviewed against the specification before design work started. Each finding
below gives the failing case, its severity, the fix, and the test or run that covers it. Each
figure names its run. ``sample_hold`` and ``comparator`` are drawn; "extracted" marks a run in
which both are simulated from their extraction and every other block from its schematic, and
"schematic" a run before they were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A half-size dummy driven between ``vss`` and ``vdd`` cannot cancel a bootstrapped
       switch, whose gate-source voltage is ``vdd`` at every rail level; pedestal -2 to -5 mV.
     - blocker
     - Main NMOS about 5 um into 3 pF; the NMOS dummy has its own antiphase bootstrap,
       referred to the rail and frozen once on.
     - Pedestal bench at 0.65 and 0.955 V: -0.05 to -0.15 mV at tt, ss_cold and ff_hot (schematic); -0.16 to +0.12 mV (extracted, ``doc/notes/sample_hold_bootstrap_wiring.rst``). Stored error in the clean-clone run of f2a02ac (extracted): 1.63 mV at most, at ff_hot, 10 mA.
   * - R2
     - A PMOS well on the rail couples the rail's recovery into the hold node (13 fF against
       2.1 pF, about 2.2 mV).
     - blocker
     - Switch and dummy wells on ``vdd``; the drawn core keeps rail-to-hold capacitance at
       2 fF or less.
     - The wells are on ``vdd`` in ``spice/sample_hold.spice`` and the drawn block. Extraction
       of the drawn ``sample_hold``: 0.735 fF from ``rail`` to each hold node. Row
       ``hold_step`` of ``signoff/core.toml`` (350 mV rail recovery while holding, both blocks
       extracted): 0.164, 0.149 and 0.178 mV at tt, ss_cold and ff_hot against 0.25 mV
       (``signoff sim``, ``doc/notes/sample_hold_layout_coupling.rst``).
   * - R3
     - PMOS off leakage at ff, 85 C, 1.14 V with the rail back at 1.1 V drifts the hold node
       by up to 5.5 mV in 2 us; the ff_hot corner at 1.26 V hides it.
     - major
     - PMOS of 4 squares or fewer at L 0.5 um or more, 3 pF hold capacitor.
     - Hold bench at ff_hot (1.26 V, 85 C), 0.65 and 0.955 V held: 0.338 and 0.403 mV (schematic), 0.162 and 0.192 mV (extracted, clean-clone run of f2a02ac). The 1.14 V case is the row hold_drift_low_supply: 0.302 and 0.351 mV (schematic), 0.165 and 0.289 mV (extracted). The 125 C stretch row at ff_hot: 0.443 and 0.725 mV (extracted); at ff, 125 C, 1.14 V the crossing run gives 0.844 and 1.029 mV against the 3 mV stretch row (schematic, ``doc/crossings.rst``).
   * - R4
     - SAR kickback on the floating top plate against a stiff ``vref`` input gives a fixed
       code offset of 1 to 2 LSB.
     - major
     - A floating replica equal to the array, reset with the top plate by an identical
       switch, is the SAR pair's reference input.
     - Code-edge bench (DAC and comparator in SAR mode): worst edge error 0.50, 0.77 and 0.97 mV at tt, ss_cold and ff_hot.
   * - R5
     - The idle comparator pair's floating source conducts back into the latch.
     - major
     - Series switches, opened by the mode, between each pair's drains and the latch.
     - Offset bench in both modes with the idle pair at its real gate voltages, 30 samples at tt: sigma 2.20 and 2.56 mV (capture pair, 0.65 and 1.0 V), 1.91 and 2.76 mV (SAR pair), schematic; 2.25 and 2.84 mV, 1.89 and 2.66 mV (extracted, clean-clone run of f2a02ac). Without mismatch the drawn pairs keep -0.01 mV (capture) and +0.07 / +0.05 mV (SAR) at 0.65 / 1.0 V (offset bench, extracted, ``doc/notes/comparator_layout_symmetry.rst``). Decision for 1 mV: 2.24 ns at most over the three corners (extracted, row ``decision_time`` of ``signoff/core.toml``).
   * - R6
     - Length mismatch of L 0.13 um input pairs gives about 3 mV sigma alone.
     - major
     - Comparator and buffer input pairs at L 0.5 um or more.
     - Comparator pairs are 20/0.5 um, buffer pairs 16/2 um (buffer offset sigma 1.20 mV over 30 samples at tt, row ``buffer_offset``). The offset row at both common modes is in the sign-off run; figures under R5.
   * - R7
     - A minimum just after a falling-edge sample, counted on rising edges only, raises
       ``droop_done`` up to 60 ns plus clock-to-output after the minimum.
     - major
     - The count runs and ``droop_done`` is registered on both edges.
     - ``tests/ctrl_edges_tb.sv`` in Icarus: 39.5 ns after a minimum that follows a rising and a falling edge. On transistors: the droop bench at tt, 30 mA, with the bench DLDO updating on falling edges (rows ``code_error_falling_edge`` and ``done_delay_falling_edge``): 40.3 ns after a falling-edge minimum, code error 1.80 mV.
   * - R8
     - Charge sharing between the buffer input and the new holder at a holder swap gave 0.2 to
       7 mV.
     - major
     - Mux time constant 1 ns or less, buffer input 3 % of the hold capacitor or less.
     - Hold bench holder swap (``swap_mv``), schematic: +0.78 and -0.18 mV at 0.65 and 0.955 V (tt), +0.76 and +0.02 mV (ss_cold), +0.78 and -0.39 mV (ff_hot). Extracted (clean-clone run of f2a02ac, 85 C): +6.68 and +10.68 mV (tt), +7.34 and +8.93 mV (ss_cold), +3.07 and +3.94 mV (ff_hot), read 2 ns after the swap while the mux bootstrap still draws its charge from ``buf_in``; not recovered, ``sample_hold_extracted`` in ``signoff/pending``. The droop bench's ``hold_loss_mv`` on the same core is 0.34 to 0.45 mV.
   * - R9
     - An NMOS input pair in strong inversion leaves the tail 0.05 V at 0.65 V, ss, -40 C.
     - major
     - Stage 1 at 50 nA per square or less with a weak-inversion tail.
     - Buffer DC sweep at ss_cold: least tail headroom 296 mV over 30 mismatch samples (nominal gain 63.5 dB at 0.955 V), and the phase-margin row at 0.65 V (66.3 to 67.4 deg at ss_cold).
   * - R10
     - A pass array fed from the corner's ``vdd`` gives droops outside 45 to 350 mV at the
       extreme corners.
     - blocker
     - The bench pass array has its own ``vldo`` source, and its units are servoed to a
       bench-referenced current (V5); the droop bench withholds its figures outside the range.
     - Droop bench, 10, 30 and 60 mA: 52.6, 157.8 and 338.9 mV at tt; 52.6, 157.8 and 338.8 mV at ss_cold; 52.5, 157.6 and 338.9 mV at ff_hot. The droop bench is not run at the crossings yet (``signoff/pending``).
   * - R11
     - The plan counted 257 DAC units.
     - minor
     - 256 units: a dummy and groups of 1 to 128; the dummy goes to ``vss`` in conversion.
     - Code-edge bench: codes 0 and 255 are reached at tt, ss_cold and ff_hot.
   * - R12
     - About 24 whole-circuit runs at 17 to 35 core-minutes each exceed the 30-minute CI aim.
     - major
     - The hold bench runs the core alone; whole-circuit runs start from an operating point,
       arm shortly before the step, stop at ``ready`` and save only measured nodes.
     - With the controller co-simulated at ss_cold and ff_hot (V1), a droop run there takes 5 to 7 minutes; a tt run with the transistor controller takes about 21 (clean-clone run of 40301da, eight runs sharing eight cores), and 39 to 42 on the slower machine of 834fcbd. The README keeps each bench's runs, budget and time from the clean-clone runs; that of 40301da took 194.4 CPU-minutes and that of 834fcbd 404.0, over the 150 aimed at (``ci_time`` in ``signoff/pending``, W1).

Second review
-------------

A second reading of the plan found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Stored error and hold drift are set on the extracted core, but only the schematic is
       simulated, so a layout with 30 fF from the rail to a hold node passes.
     - blocker
     - A configuration of kind analog for the drawn core, with DRC, LVS and the droop and
       hold benches on the extracted netlist.
     - ``signoff/core.toml`` (kind analog): DRC and LVS of both drawn blocks, their extraction, and the own rows ``hold_step`` and ``decision_time`` on the extracted blocks. ``signoff/horde.toml`` names both layouts, so the droop, hold, offset and pedestal benches simulate the extracted core (``doc/layout_sample_hold.rst``, ``doc/layout_comparator.rst``).
   * - S2
     - Hold drift is never judged at ff, 85 C and 1.14 V, where the PMOS off gate drive is
       lowest and leakage 10 to 20 times higher than at 1.26 V.
     - major
     - A row of the project's own at ff, 85 C, 1.14 V holding the drift to 1 mV.
     - The row hold_drift_low_supply of ``signoff/horde.toml`` (hold bench, ff, 85 C, 1.14 V): 0.302 and 0.351 mV at 0.65 and 0.955 V held (schematic), 0.165 and 0.289 mV (extracted, clean-clone run of f2a02ac).
   * - S3
     - The droop bench accepts any droop of 45 to 350 mV, so a bench that never goes below
       0.76 V passes and the range down to 0.65 V is never exercised.
     - major
     - The droop bench withholds its figures unless 10 mA gives 45 to 60 mV and 60 mA gives
       330 to 350 mV.
     - The droop deck withholds its figures outside those windows. With the pass units servoed to a bench-referenced current (V5) the bench gives 52.5 to 52.6 mV for 10 mA and 338.7 to 338.9 mV for 60 mA at all three corners (extracted, clean-clone run of f2a02ac), so no figure is withheld.
   * - S4
     - Arming while ``trig`` is still high from an earlier droop either converts the
       recovering rail or misses the next droop.
     - major
     - ``trig`` is accepted only after it has been sampled low since ``arm``; the 1024-cycle
       limit runs from ``arm``.
     - ``tests/ctrl_edges_tb.sv``, case "armed while trig high" and the droop that follows
       it: both pass in Icarus.

Review of the first landing
---------------------------

Read from the netlists and from waveforms of droop runs at tt after the first
transistor-level landing. Figures are from ``signoff sim`` runs of the schematic,
each named with its bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A droop run took 17 to 25 CPU-minutes and CI 4400 s on 8 cores. The controller is
       2446 of 3116 transistors, the offset row was 120 runs of a CPU-minute, and the hold
       deck's 0.1 ns step capped every step.
     - major
     - The controller runs in ``d_cosim`` at ss_cold and ff_hot (``logic_gates`` = 0,
       ``doc/notes/controller_views.rst``); the offset bench is one servo transient; the hold
       deck's steps follow its edges, with ``trtol`` 100.
     - Droop at ss_cold, 60 mA: 3 min 18 s of CPU co-simulated against 14 min 50 s with the
       transistor controller. Hold at tt, 85 C, 0.65 V: 14.5 CPU-minutes before, about
       5 after on the schematic, 6 to 8 on the drawn core. Offset: 6.6 CPU-s a sample. The
       clean-clone run of 55d3bf2 took 222 CPU-minutes, over the 150 aimed at (``ci_time`` in
       ``signoff/pending``); the README keeps each bench's share.
   * - V2
     - The holder fell below the rail's minimum after it was taken (60 mA, tt: 2.4 mV), and
       hold drift failed at tt and ss_cold, because the buffer lagged the droop by 120 to
       170 mV and its input device took charge from the holder while catching up.
     - major
     - The buffer follows the droop: unity gain near 20 MHz, 12 uA first stage
       (``doc/notes/sample_hold_buffer_charge.rst``).
     - ``buffer_track`` bench: holder loss -3.92 mV before, -0.065 mV after (tt).
       ``hold_loss_mv`` in the droop bench, 10/30/60 mA: 0.090, 0.054, 0.013 mV (ss_cold)
       and 0.029, 0.027, -0.015 mV (ff_hot). Hold drift: see the README.
   * - V3
     - Offset sigma 4.01 mV (SAR pair) and 3.77 mV at 0.65 V; the 1.0 V samples stopped on
       a deck error.
     - major
     - Latch, tail and switches sized for offset (``doc/notes/comparator_offset.rst``); the
       offset bench finds the flip point in one transient.
     - Offset bench, 30 samples, tt: sigma 2.20 and 2.56 mV (capture pair, 0.65 and 1.0 V),
       1.91 and 2.76 mV (SAR pair). Decision for 1 mV at ss_cold: 2.0 to 2.17 ns.
   * - V4
     - Every transistor-level minimum followed a rising edge, so a falling-edge minimum was
       never run on transistors.
     - major
     - The bench DLDO takes ``dldo_fall`` = 1 to update on falling edges; own rows
       ``code_error_falling_edge`` and ``done_delay_falling_edge`` at tt, 30 mA.
     - Droop bench, tt, 30 mA, falling edges: see the README.
   * - V5
     - The 10 and 60 mA droops left their windows at ss_cold and ff_hot, so those figures
       were withheld.
     - blocker
     - Pass units servoed to a bench-referenced current, the loop started from its operating
       point (``doc/notes/bench_dldo_corners.rst``).
     - Droop bench, 10/30/60 mA: 52.6, 157.8, 338.8 mV (ss_cold) and 52.5, 157.6, 338.9 mV
       (ff_hot); the rail sits at 1.000 V before the step at every corner.
   * - V6
     - At 60 mA, tt, 1.8 mV of the 6.14 mV code error came after the holder.
     - minor
     - The droop bench prints ``conversion_error_mv``, the code against the held value at DAC
       sampling.
     - Droop bench, 10/30/60 mA: 2.19, 4.20, 1.12 mV (ss_cold) and 3.63, 4.52, 1.63 mV
       (ff_hot); quantisation alone gives up to 2 mV.
   * - V7
     - Rail shapes with a minimum between samples and a fast recovery are never run.
     - major
     - A PWL-rail case outside CI, reported against the true minimum and the best sample.
     - ``make rail-shapes`` (Rail shapes), schematic: every 300 mV shape misses the 8 mV code
       error against the true minimum (8.91 to 16.97 mV), of which the sampling loss is 6.82
       to 13.72 mV; against the best sample the code error is 5.45 mV at most. One ss_cold
       run failed in ngspice.
   * - V8
     - The mux charge trims were fitted on the pedestal bench at tt, at nominal matching.
     - minor
     - Pedestal over mismatch.
     - Row ``pedestal_mismatch``, 30 samples at tt and 0.955 V: 0.183 mV for the worst sample
       against 0.5 mV (schematic, ``signoff sim``), 0.154 mV (extracted, clean-clone run of
       f2a02ac).
   * - V9
     - The rows at ss_cold and ff_hot are judged with the controller in Icarus.
     - major
     - The 60 mA case run with both views at each corner outside CI (``make views``).
     - ``make views`` at each corner, schematic, 60 mA: codes 164/164 (tt), 165/165
       (ss_cold) and 164/165 (ff_hot), kit-cell against co-simulated controller; stored
       error within 0.04 mV and done delay within 0.4 ns (``doc/notes/controller_views.rst``).
   * - V10
     - The comparator's kick differs between the holder, which carries the mux and the buffer
       input, and the fresh sample, so a decision at equal rail levels is biased.
     - major
     - Measured in the slot bench (``decision_bias_mv``,
       ``doc/notes/capture_timing_decision_bias.rst``).
     - Slot bench, schematic: +0.475 mV (tt) and +0.325 mV (ss_cold) against the 0.1 mV aim;
       at ff_hot the flip lies outside the 0.6 mV scan. Extracted, tt: the flip lies outside
       the scan as well, the fresh node still reading 1.3 to 3.1 mV low at the comparator
       clock. Not fixed; listed in ``signoff/pending``.

Review of the drawn core
------------------------

Read from whole-circuit and hold runs on the drawn core (``sample_hold`` and ``comparator``
extracted, the other blocks from their schematics) and from a new user's use of the README's
commands on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The clean-clone ``.ci/run`` took 228 CPU-minutes; held to two cores it took 119 min
       11 s against CI's 120 minutes.
     - blocker
     - The falling-edge rows run the co-simulated controller; the controller's idle registers
       have gated clocks; the hold bench holds as the product does, with the clock stopped
       after its conversion (2.3 to 3 CPU-minutes a run in place of 6 to 8).
     - README, CI time: each bench's runs, budget and CPU from the clean-clone run.
       Clean-clone run of d9ab14d: 211.4 CPU-minutes against a planned 191.5; of 40301da,
       with the hold-step deck's steps set by its edges: 194.4 CPU-minutes against a planned
       184 and the 150 aimed at, about 102 minutes on two cores; of 834fcbd, on a slower
       machine, 404.0 CPU-minutes with the same figures. Not met (``ci_time`` in
       ``signoff/pending``): parallel delay taps in place of ``capture_timing``'s delay line
       saved too little and let droop runs stop (``doc/notes/capture_timing_delay_taps.rst``).
   * - W2
     - ``capture_timing`` strobed the SAR pair on every falling edge while ``sar`` was high,
       about nine times with ``top`` and ``top_ref`` both at ``vref`` before the DAC sampled;
       two droop runs stopped there and five met rows went back on the pending list.
     - blocker
     - The controller's ``conv`` output (its ``trial`` register) gates the SAR strobe, so the
       pair decides exactly the eight bits that are read
       (``doc/notes/capture_timing_sar_strobe.rst``).
     - Droop bench at tt, ss_cold and ff_hot: every run goes through, ``sar_strobes`` = 8
       (own row) and ``strobe_quiet_ns`` 20.3 to 20.8 ns (``signoff sim``, extracted).
       Clean-clone run of d9ab14d: all 10 droop runs through, code error 0.08 to 1.53 mV,
       stored error 0.08 to 1.60 mV, ``droop_done`` 30.2 to 40.5 ns after the minimum, supply
       current 271 to 273 uA at tt; ``make views CORNER=tt``: 8 strobes with both views.
   * - W3
     - The hold bench strobed the SAR pair a hundred times and never the capture pair while
       holding, and its window could open inside a holder swap; the hold in capture was not
       judged at all.
     - major
     - The hold bench runs the handover, the settle cycles and one conversion, then holds
       with ``sar`` high and no strobe; its window opens at the end of the holder's slot, just
       before the next comparator clock. New bench ``capture_hold`` and own row
       ``capture_hold_drift`` (``doc/notes/capture_hold_drift.rst``).
     - Clean-clone run of d9ab14d: hold drift 0.011 to 0.362 mV at 85 C and 0.153 to
       0.477 mV at 125 C (the ss_cold, 0.955 V stretch case runs through), 3.5 minutes a run
       at most; ``capture_hold_drift`` at ff_hot 0.131 and 0.275 mV. ``signoff sim`` at each
       corner before it, extracted: 0.064 / 0.068 (tt; 0.65 V from a scratch copy of the run
       folder with 100 ps clock edges), 0.130 / 0.130 (ss_cold), 0.131 / 0.297 mV (ff_hot) at
       0.65 / 0.955 V (``doc/notes/capture_hold_drift.rst``).
   * - W4
     - A user's deck with a PWL rail found no operating point at tt with the co-simulated
       controller, nor at ss_cold.
     - major
     - Causes traced to the depth of ``capture_timing``'s delay line and the comparator's
       output latch (``doc/notes/rail_shape_dc_state.rst``); ``pivots`` removed from the
       rail-shape deck. The line alone has no operating point at ss, -40 C; parallel taps in
       its place gave ss_cold its operating point but were not kept
       (``doc/notes/capture_timing_delay_taps.rst``). Not fixed at ss_cold.
     - Rail-shape deck on the drawn core, 300 mV, 5 ns: on 8062e81 tt reached its operating
       point with both controller views and ff_hot too (``signoff sim``); ``make
       rail-shapes`` on a fresh clone of a9521e5 reaches it at ff_hot and at tt with the
       kit-cell controller, but not at tt co-simulated nor at ss_cold. Not met
       (``rail_shape_op`` in ``signoff/pending``).
   * - W5
     - ``conversion_error_mv`` was +2.6 to +4.9 mV at ss_cold and ff_hot and -0.8 to -2.6 mV
       at tt, up to 0.7 LSB beyond quantisation.
     - major
     - The droop bench read the code on the edge that clears bit 0; it now reads it at the
       next falling edge and withholds its figures when a bit is unsettled. The bench prints
       ``buffer_error_mv`` and ``converter_error_mv`` (``doc/notes/droop_bench_code_read.rst``).
     - Clean-clone run of d9ab14d: ``conversion_error_mv`` -1.55 to +1.45 mV at every
       corner and step, of which the buffer part is -0.04 to -0.17 mV.
   * - W6
     - On a flat-bottomed droop ``droop_done`` came 4 ns before the true minimum, the rail
       falling less than the decision bias in a slot.
     - major
     - Flat-bottomed cases in the rail-shape deck (``shape``, ``span``) and the slot verdicts
       against the rail (``doc/notes/capture_swap_step_bias.rst``). The bias comes from the
       new holder's swap step, about 1 mV. Three recorded attempts on the mux charge trim;
       the third, drawn (a 2.29 um capacitor and a 5.88/0.5 um PMOS, whose return grows with
       the corner as the loss does), stopped a hold run of its clean-clone CI run and was
       taken back.
     - Flat-bottom cases, drawn core, before the attempts: ``droop_done`` -44.2 ns at tt
       (parabola, 50 mV over 500 ns, ``signoff sim`` on 31084cb); ``make rail-shapes-flat`` on
       a fresh clone of d9ab14d: -3.70, -74.3 and -3.69 ns in three ff_hot cases. With attempt
       3 (``signoff sim``): ff_hot parabola +36.3 ns, stored error 0.31 mV, bias within
       0.1 mV; with attempt 2's sizes the tt parabola (kit-cell controller) +66.0 ns, 6 ns
       late. Not met (``flat_bottom_done`` and ``decision_bias`` in ``signoff/pending``).
   * - W7
     - The kit's clock-gate cells give their output only as a Liberty ``state_function``,
       which the co-simulated view cannot map.
     - minor
     - Each gate is a kit latch and an ``and2`` written in the RTL
       (``doc/notes/controller_clock_gates.rst``).
     - ``make build`` writes both views; ``tests/test_clock_gates.py`` and
       ``tests/ctrl_edges_tb.sv`` check the gated clocks; ``make views CORNER=tt`` on a fresh
       clone: codes 165 and 165, code error 1.02 and 1.00 mV, kit-cell and co-simulated.
   * - W8
     - ``make capture`` on a fresh clone stopped at once, missing the layouts that
       ``signoff/horde.toml`` simulates.
     - major
     - Every target that simulates depends on ``layout``; ``make capture`` runs the
       co-simulated controller by default and prints code, rail minimum and code error in
       one line.
     - Each README command run once on a fresh clone (README, Use): ``make capture
       STEP=0.03`` printed "code 210, rail minimum 0.8422 V, code error 0.18 mV" in 5.0
       CPU-minutes.
   * - W9
     - An early ``trig`` can end the first capture after power-up before the minimum at ss_cold.
     - major
     - ``trig`` rises 25 mV or more below target (``horde_ctrl`` ports).
     - None; the droop bench starts from an operating point.
