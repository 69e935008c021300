Crossings
=========

The sign-off corners pair slow devices with cold, the low supply and slow passives, and fast
devices with hot, the high supply and fast passives. The specification's ranges also allow the
crossings below, where each block's shortest bench is run once before the corners count as
closed. They are run outside CI.

============== ======= ======== ====== ==========================
Crossing       Process vdd (V)  Temp   Passives (res, cap, hbt)
============== ======= ======== ====== ==========================
ss_cold_bcs    ss      1.14     -40 C  bcs
ff_hot_low_wcs ff      1.14     85 C   wcs
ff_125         ff      1.26     125 C  bcs
============== ======= ======== ====== ==========================

Every crossing has ``vref`` = 1.024 V, ``vldo`` = 1.2 V and ``logic_gates`` = 0. The hold bench
runs at ff_125 with the supply at 1.14 V, the hot-leakage case of the design review.

Runs
----

``make crossings`` runs ``signoff sim bench/crossings.toml BENCH --corner CROSSING`` for every
bench and crossing, one ngspice thread a run and three runs at once. Logs are in
``build/crossings/CROSSING/BENCH.log`` and each run's deck and ngspice log under
``build/crossings/CROSSING/BENCH/spec``. ``bench/crossings.toml`` holds the crossings, the same
library and SPICE options as ``signoff/horde.toml``, and the benches below, and has no rows. It
sets ``kind`` and ``kit`` itself in place of including the locked limits, which would add the
sign-off corners and rows.

========================= ================ ===========================================
Block                     Bench            Points
========================= ================ ===========================================
sample_hold               pedestal         ``vin`` 0.65 and 0.955 V
sample_hold               hold             ``vheld`` 0.65 and 0.955 V, ff_125 at 1.14 V
comparator                offset           ``sar`` 0 and 1, ``vcm`` 0.65 and 1.0 V
capture_timing            slot             one run
buffer                    buffer_loop      ``vin`` 0.65 and 0.955 V
buffer                    buffer_dc        one run
dac with comparator       code_edge        one run
bias                      startup          one run
========================= ================ ===========================================

All figures below are from ``make crossings`` at commit 50ff6da, on the schematic at nominal
matching, before ``sample_hold`` and ``comparator`` were drawn. ``bench/crossings.toml`` now
names their layouts, so the next ``make crossings`` simulates their extraction; it has not been
run on the drawn core (``crossing_aims`` in ``signoff/pending``). The whole target took 83.6 CPU minutes (28 minutes of wall time). Limits are the
specification's rows where one applies, and otherwise the plan's budgets and the checks that
the decks print.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 34 22 10

   * - Block
     - Bench
     - Crossing
     - Figure
     - Limit or aim
     - Met
   * - sample_hold
     - pedestal
     - ss_cold_bcs
     - ``pedestal_mv`` -0.053 (0.65 V), -0.127 (0.955 V)
     - 0.5 mV, plan's pedestal budget
     - met
   * - sample_hold
     - pedestal
     - ff_hot_low_wcs
     - ``pedestal_mv`` -0.050 (0.65 V), -0.138 (0.955 V)
     - 0.5 mV, plan's pedestal budget
     - met
   * - sample_hold
     - pedestal
     - ff_125
     - ``pedestal_mv`` -0.051 (0.65 V), -0.146 (0.955 V)
     - 0.5 mV, plan's pedestal budget
     - met
   * - sample_hold
     - hold
     - ff_125 at 1.14 V
     - ``drift_mv`` 0.844 (0.65 V), 1.029 (0.955 V)
     - 3 mV, stretch row ``hold_drift_125``
     - met
   * - comparator
     - offset
     - ss_cold_bcs
     - ``offset_mv`` within 0.008 (the servo's last step) in all four cases, ``wrong_sign`` 0
     - none at nominal matching; ``comparator_offset`` is a sigma over 30 samples
     - not judged
   * - comparator
     - offset
     - ss_cold_bcs
     - ``decision_ns`` 2.00, 2.17, 2.00, 2.15
     - 2.5 ns for 1 mV, plan's slot timing
     - met
   * - comparator
     - offset
     - ff_hot_low_wcs
     - ``offset_mv`` within 0.008 (the servo's last step) in all four cases, ``wrong_sign`` 0
     - none at nominal matching; ``comparator_offset`` is a sigma over 30 samples
     - not judged
   * - comparator
     - offset
     - ff_hot_low_wcs
     - ``decision_ns`` 1.80, 2.00, 1.80, 2.01
     - 2.5 ns for 1 mV, plan's slot timing
     - met
   * - comparator
     - offset
     - ff_125
     - ``offset_mv`` within 0.008 (the servo's last step) in all four cases, ``wrong_sign`` 0
     - none at nominal matching; ``comparator_offset`` is a sigma over 30 samples
     - not judged
   * - comparator
     - offset
     - ff_125
     - ``decision_ns`` 1.78, 1.84, 1.79, 1.83
     - 2.5 ns for 1 mV, plan's slot timing
     - met
   * - capture_timing
     - slot
     - ss_cold_bcs
     - ``slot_errors`` 0, ``mode_errors`` 0, ``slot_cases`` 8
     - 0 errors
     - met
   * - capture_timing
     - slot
     - ss_cold_bcs
     - ``update_ns`` 3.80
     - 3.5 ns, plan's slot timing
     - not met
   * - capture_timing
     - slot
     - ss_cold_bcs
     - no ``decision_bias_mv``, ``bias_errors`` 1: no flip with b holding, so above +0.6; +0.575 with a holding
     - 0.1 mV aim for ``decision_bias_mv``
     - not met
   * - capture_timing
     - slot
     - ff_hot_low_wcs
     - ``slot_errors`` 0, ``mode_errors`` 0, ``slot_cases`` 8
     - 0 errors
     - met
   * - capture_timing
     - slot
     - ff_hot_low_wcs
     - ``update_ns`` 3.17
     - 3.5 ns, plan's slot timing
     - met
   * - capture_timing
     - slot
     - ff_hot_low_wcs
     - ``decision_bias_mv`` +0.525 (b holding), +0.475 (a holding)
     - 0.1 mV aim for ``decision_bias_mv``
     - not met
   * - capture_timing
     - slot
     - ff_125
     - ``slot_errors`` 0, ``mode_errors`` 0, ``slot_cases`` 8
     - 0 errors
     - met
   * - capture_timing
     - slot
     - ff_125
     - ``update_ns`` 2.93
     - 3.5 ns, plan's slot timing
     - met
   * - capture_timing
     - slot
     - ff_125
     - no ``decision_bias_mv``, ``bias_errors`` 2: no flip in either capture, so above +0.6
     - 0.1 mV aim for ``decision_bias_mv``
     - not met
   * - buffer
     - buffer_loop
     - ss_cold_bcs
     - ``pm_deg`` 64.3 (0.65 V), 63.3 (0.955 V)
     - 55 deg, row ``buffer_pm``
     - met
   * - buffer
     - buffer_dc
     - ss_cold_bcs
     - ``headroom_mv`` 292.5
     - 100 mV of tail at 0.65 V, plan's buffer headroom
     - met
   * - buffer
     - buffer_dc
     - ss_cold_bcs
     - ``error_mv`` 0.159
     - 1.0 mV, plan's buffer static error budget
     - met
   * - buffer
     - buffer_dc
     - ss_cold_bcs
     - ``gain_db`` 62.7
     - 66 dB, plan's buffer gain
     - not met
   * - buffer
     - buffer_dc
     - ss_cold_bcs
     - ``settle_ns`` 68.5
     - 500 ns to 0.25 mV, plan's buffer settling
     - met
   * - buffer
     - buffer_loop
     - ff_hot_low_wcs
     - ``pm_deg`` 64.6 (0.65 V), 65.3 (0.955 V)
     - 55 deg, row ``buffer_pm``
     - met
   * - buffer
     - buffer_dc
     - ff_hot_low_wcs
     - ``headroom_mv`` 419.6
     - 100 mV of tail at 0.65 V, plan's buffer headroom
     - met
   * - buffer
     - buffer_dc
     - ff_hot_low_wcs
     - ``error_mv`` 0.145
     - 1.0 mV, plan's buffer static error budget
     - met
   * - buffer
     - buffer_dc
     - ff_hot_low_wcs
     - ``gain_db`` 58.5
     - 66 dB, plan's buffer gain
     - not met
   * - buffer
     - buffer_dc
     - ff_hot_low_wcs
     - ``settle_ns`` 76.5
     - 500 ns to 0.25 mV, plan's buffer settling
     - met
   * - buffer
     - buffer_loop
     - ff_125
     - ``pm_deg`` 61.7 (0.65 V), 62.0 (0.955 V)
     - 55 deg, row ``buffer_pm``
     - met
   * - buffer
     - buffer_dc
     - ff_125
     - ``headroom_mv`` 424.9
     - 100 mV of tail at 0.65 V, plan's buffer headroom
     - met
   * - buffer
     - buffer_dc
     - ff_125
     - ``error_mv`` 0.091
     - 1.0 mV, plan's buffer static error budget
     - met
   * - buffer
     - buffer_dc
     - ff_125
     - ``gain_db`` 62.3
     - 66 dB, plan's buffer gain
     - not met
   * - buffer
     - buffer_dc
     - ff_125
     - ``settle_ns`` 59.9
     - 500 ns to 0.25 mV, plan's buffer settling
     - met
   * - dac with comparator
     - code_edge
     - ss_cold_bcs
     - ``edge_err_mv`` 0.705, codes 0 and 255 at 2 and 1022 mV
     - 1.0 mV, plan's DAC and SAR comparator budget
     - met
   * - dac with comparator
     - code_edge
     - ff_hot_low_wcs
     - ``edge_err_mv`` 0.395, codes 0 and 255 at 2 and 1022 mV
     - 1.0 mV, plan's DAC and SAR comparator budget
     - met
   * - dac with comparator
     - code_edge
     - ff_125
     - ``edge_err_mv`` 0.555, codes 0 and 255 at 2 and 1022 mV
     - 1.0 mV, plan's DAC and SAR comparator budget
     - met
   * - bias
     - startup
     - ss_cold_bcs
     - ``t_ready_us`` 1.96
     - 5 us, row ``bias_startup``
     - met
   * - bias
     - startup
     - ff_hot_low_wcs
     - ``t_ready_us`` 2.07
     - 5 us, row ``bias_startup``
     - met
   * - bias
     - startup
     - ff_125
     - ``t_ready_us`` 1.92
     - 5 us, row ``bias_startup``
     - met

The offset bench reports decisions in the order ``sar`` 0 at 0.65 and 1.0 V, then ``sar`` 1 at
0.65 and 1.0 V. The decision-bias figures with a holding branch named are read from the
``bias_sel_post`` measures in the slot bench's log, where the deck prints no figure.

Misses
------

Decision bias
   The slot bench's decision bias misses its 0.1 mV aim at every crossing, as it does at tt
   (+0.475 mV). At ss_cold_bcs with branch b holding, and at ff_125 with either branch
   holding, no fresh sample down to 0.6 mV below the holder's level is judged lower, so the
   bias lies above +0.6 mV, outside the bench's search span, and the deck counts these captures
   in ``bias_errors``. Its cause (fresh-node settling against the holder's load) is not
   separated yet. Every other slot check passes at every crossing.

Holder update time
   ``update_ns`` is 3.80 ns at ss_cold_bcs against the plan's 3.5 ns, equal to its value at
   ss_cold, so the passives do not move it. The comparator's decision at slow process and cold
   sets it.

Buffer gain
   The buffer's low-frequency loop gain is 62.7, 58.5 and 62.3 dB, below the plan's 66 dB, and
   least at 0.955 V at every crossing (at 0.65 V: 70.2, 67.4 and 67.1 dB from buffer_loop). The
   static error that the gain is budgeted for stays at 0.16 mV or less against 1.0 mV. The runs
   do not separate which device limits the gain at the low supply and 85 C.

No run stopped or failed to print its figures. The specification's rows that apply here (phase
margin, start-up, and the stretch row for hold drift at 125 C) are met at every crossing.

Drawn core
----------

``make crossings`` on a fresh clone of a9521e5, with ``sample_hold`` and ``comparator`` from
their extracted layouts and the other blocks from their schematics. Three runs (the ff_125
slot run and both code-edge runs) passed their 30-minute time-out because their processes were
held stopped while the clean-clone CI run used the machine; they were rerun on their own on
the same clone and finished (figures below). The hold bench is the one that holds after a capture and
a conversion.

================== ============================================================================
Bench              Figures at ss_cold_bcs / ff_hot_low_wcs / ff_125
================== ============================================================================
startup            ``t_ready_us`` 1.96 / 2.07 / 1.92
buffer_dc          static error 0.159 / 0.145 / 0.091 mV, nominal offset -0.089 / -0.050 /
                   -0.033 mV, headroom 293 / 420 / 425 mV
buffer_loop        phase margin 64.3 and 63.3 / 64.6 and 65.3 / 61.7 and 62.0 deg at 0.65 and
                   0.955 V, loop gain at 0.955 V 62.7 / 58.5 / 62.3 dB
offset             nominal offset within +-0.12 mV in all four cases at every crossing
pedestal           ``pedestal_mv`` -0.09 and -0.19 / +0.11 and -0.09 / +0.13 and -0.14 mV at 0.65
                   and 0.955 V; ``mux_step_mv`` up to 0.63 mV (ff_hot_low_wcs)
slot               ``update_ns`` 3.81 / 3.17 / 2.94; ``slot_errors`` 2 / 6 / 6,
                   ``bias_errors`` 1 / 1 / 2 (the bench's reference reads the fresh node while
                   it is still settling on the drawn core, Capture timing: decision bias)
code_edge          worst edge error 0.90 / 0.52 / 0.73 mV, DAC error 0.002 / 0.005 / 0.012 mV;
                   codes 0 at 2 mV and 255 at 1022 mV
hold (ff_125,      0.955 V: drift 0.047 mV, ``swap_mv`` +0.84 mV; 0.65 V: stopped with "timestep
1.14 V)            too small" at 444.7 ns, during the conversion's decisions
================== ============================================================================

The hold run at 0.65 V stopped in the conversion that the bench now runs before the hold (node
named ``vref``); the stop is not traced and is listed under ``crossing_aims`` in
``signoff/pending``.
