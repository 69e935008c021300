Design review
=============

The plan was reviewed against the specification before design work started. Each finding
below gives the failing case, its severity, the fix, and the test or run that covers it. Figures
come from schematic simulations (no layout exists yet) and name their run.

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
     - Pedestal bench at 0.65 and 0.955 V: -0.05 to -0.15 mV at tt, ss_cold and ff_hot. The stored-error row at ff_hot, 10 mA, is in the sign-off run.
   * - R2
     - A PMOS well on the rail couples the rail's recovery into the hold node (13 fF against
       2.1 pF, about 2.2 mV).
     - blocker
     - Switch and dummy wells on ``vdd``; the drawn core keeps rail-to-hold capacitance at
       2 fF or less.
     - Not run yet: it needs the drawn core and the hold bench on the extracted netlist.
       The wells are on ``vdd`` in ``spice/sample_hold.spice``.
   * - R3
     - PMOS off leakage at ff, 85 C, 1.14 V with the rail back at 1.1 V drifts the hold node
       by up to 5.5 mV in 2 us; the ff_hot corner at 1.26 V hides it.
     - major
     - PMOS of 4 squares or fewer at L 0.5 um or more, 3 pF hold capacitor.
     - Hold bench at ff_hot (1.26 V, 85 C): 0.82 mV at 0.65 V and 0.34 mV at 0.955 V. The 1.14 V case is the row hold_drift_low_supply. The 125 C crossing run is not done yet.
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
     - Offset bench in both modes with the idle pair at its real gate voltages, 30 samples at tt: sigma 3.77 mV (capture pair, 0.65 V) and 4.01 mV (SAR pair, 0.65 V), decision 0.61 ns after the comparator clock for 1 mV at tt. The 1 mV decision time at ss_cold is not recorded yet.
   * - R6
     - Length mismatch of L 0.13 um input pairs gives about 3 mV sigma alone.
     - major
     - Comparator and buffer input pairs at L 0.5 um or more.
     - Comparator pairs are 20/0.5 um, buffer pairs 1/8 um fingers. The offset row at 1.0 V common mode is in the sign-off run; the runs at 0.65 V are given under R5.
   * - R7
     - A minimum just after a falling-edge sample, counted on rising edges only, raises
       ``droop_done`` up to 60 ns plus clock-to-output after the minimum.
     - major
     - The count runs and ``droop_done`` is registered on both edges.
     - ``tests/ctrl_edges_tb.sv`` in Icarus: 39.5 ns after a minimum that follows a rising and a falling edge. In the droop bench at tt every minimum fell after a rising edge, because the bench DLDO updates on rising edges, so the falling-edge case is covered in Icarus only.
   * - R8
     - Charge sharing between the buffer input and the new holder at a holder swap gave 0.2 to
       7 mV.
     - major
     - Mux time constant 1 ns or less, buffer input 3 % of the hold capacitor or less.
     - Hold bench holder swap: +0.83 and -0.23 mV at 0.65 and 0.955 V (tt), +0.77 and -0.63 mV (ff_hot).
   * - R9
     - An NMOS input pair in strong inversion leaves the tail 0.05 V at 0.65 V, ss, -40 C.
     - major
     - Stage 1 at 50 nA per square or less with a weak-inversion tail.
     - Buffer DC sweep at ss_cold: least tail headroom 245 mV, least gain 67.8 dB, worst error 0.027 mV over 0.65 to 0.955 V.
   * - R10
     - A pass array fed from the corner's ``vdd`` gives droops outside 45 to 350 mV at the
       extreme corners.
     - blocker
     - The bench pass array has its own ``vldo`` source; the droop bench withholds its figures
       outside the range.
     - Droop bench, 10, 30 and 60 mA: 53.9, 150.4 and 342.9 mV at tt; 24.8, 118.3 and 315.6 mV at ss_cold; 102.9 and 199.9 mV at ff_hot for 10 and 30 mA (clean-clone sign-off run). The 30 mA droops lie inside 45 to 350 mV everywhere, but the bench rail is tuned at tt only, so the 10 and 60 mA windows are missed at the extreme corners (``signoff/pending``).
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
     - The ss_cold run at 60 mA took 17 minutes in the clean-clone sign-off run (eight runs on eight cores), over the 12-minute budget; see ``doc/notes/droop_run_time.rst`` for what was changed.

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
     - Not built yet: the core has no layout. Listed in ``signoff/pending``.
   * - S2
     - Hold drift is never judged at ff, 85 C and 1.14 V, where the PMOS off gate drive is
       lowest and leakage 10 to 20 times higher than at 1.26 V.
     - major
     - A row of the project's own at ff, 85 C, 1.14 V holding the drift to 1 mV.
     - The row hold_drift_low_supply of ``signoff/horde.toml``: 0.91 mV at 0.65 V and 0.31 mV at 0.955 V held (hold bench, ff, 85 C, 1.14 V, schematic). The extracted core is not drawn yet.
   * - S3
     - The droop bench accepts any droop of 45 to 350 mV, so a bench that never goes below
       0.76 V passes and the range down to 0.65 V is never exercised.
     - major
     - The droop bench withholds its figures unless 10 mA gives 45 to 60 mV and 60 mA gives
       330 to 350 mV.
     - The droop deck withholds its figures outside those windows. At tt the bench gives 53.9 and 342.9 mV; at ss_cold 24.8 and 315.6 mV and at ff_hot 102.9 mV for 10 mA, so those figures are withheld until the pass array is tuned per corner (``signoff/pending``).
   * - S4
     - Arming while ``trig`` is still high from an earlier droop either converts the
       recovering rail or misses the next droop.
     - major
     - ``trig`` is accepted only after it has been sampled low since ``arm``; the 1024-cycle
       limit runs from ``arm``.
     - ``tests/ctrl_edges_tb.sv``, case "armed while trig high" and the droop that follows
       it: both pass in Icarus.
