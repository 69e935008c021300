Bench DLDO at every corner
==========================

The failure
-----------

The droop deck withholds its figures unless 10 mA gives 45 to 60 mV, 60 mA 330 to 350 mV and
30 mA 45 to 350 mV. With the former bench DLDO the whole circuit gave 53.9, 150.3 and
344.8 mV at tt, 24.8, 118.3 and 315.6 mV at ss_cold, and 102.9 mV for 10 mA at ff_hot (droop
runs, schematic), so 12 of the 18 figures at the extreme corners were withheld. The rail sat
at 0.985 V at ss_cold and 1.026 V at ff_hot when the step came.

Causes
------

.. list-table::
   :header-rows: 1

   * - cause
     - effect
   * - pass units were kit PMOS switches with the gate at 0 V, in triode at 0.2 V across
     - unit current 1.70, 1.56 and 2.04 mA at tt, ss_cold and ff_hot, 3.22, 2.82 and
       3.99 mA with the rail at 0.65 V (20/0.13 um unit, DC sweep): the loop gain moved with
       the corner
   * - integrator started from ``.ic`` at 3.1 units, the tt value
     - at the other corners the loop was still settling at the step: winding up at ss_cold
       (rail low, droop small), winding down at ff_hot (rail high, droop large)
   * - window ended where an RC crossed 0.6 V on a clock of ``vdd`` swing
     - 0.75, 0.69 and 0.65 ns at 1.14, 1.2 and 1.26 V: integral gain 8 % apart
   * - integrator and error sampler integrated over the window, whose end is no time-step
       breakpoint
     - with ideal current units the 60 mA droop still moved from 324.3 to 327.6 mV with the
       corner's time steps (rail bench)

Fix
---

``bench/dldo.spice`` has no switch on a corner's name, process or supply.

.. list-table::
   :header-rows: 1

   * - part
     - now
   * - pass unit
     - kit PMOS 40/0.13 um, 8 fingers; its gate goes from ``vldo`` (off) to the servoed
       gate ``vgr`` (on), smoothly over one unit of the control word
   * - unit current
     - a replica unit, drain held at the rail by a copy of its voltage, has its gate servoed
       so that it carries ``iu`` = 2 mA; each conducting unit carries 2 mA at any process,
       temperature and droop
   * - start
     - from the operating point: ``g0`` holds every controller node at zero error there
   * - windows
     - thresholds at half the clock's own swing; 0.69 ns at every supply
   * - update
     - sampled error and accumulator settle within the window (0.1 ns against 0.69 ns), a
       master node after the update edge and a held node after the other edge
   * - loop
     - 50 units/V proportional, 11 units per volt and update accumulated, accumulator error
       clipped at 0.18 V (droop_bench_loop_damping.rst)
   * - falling edges
     - ``fall=1`` (deck parameter ``dldo_fall``) swaps the update and transfer edges and
       clocks the ``trig`` flip-flop through a kit XOR gate on the falling edge

Results
-------

Rail bench (``make rail``, ``bench/rail.sp``: the bench DLDO with HORDE replaced by 6 pF
through 150 ohm and 30 fF), droop in mV, rail before the step 1.0000 V at every corner and
edge:

.. list-table::
   :header-rows: 1

   * - step
     - tt rising
     - ss_cold rising
     - ff_hot rising
     - tt falling
     - ss_cold falling
     - ff_hot falling
   * - 10 mA
     - 52.53
     - 52.60
     - 52.40
     - 54.36
     - 54.55
     - 54.09
   * - 30 mA
     - 157.69
     - 157.84
     - 157.47
     - 156.02
     - 156.10
     - 156.10
   * - 60 mA
     - 338.76
     - 338.94
     - 338.67
     - 339.56
     - 339.86
     - 339.42

Every rising-edge case has its minimum after a rising edge, every falling-edge case after a
falling edge. Each corner's six runs take about 30 s of CPU.

Whole circuit at tt (``signoff sim signoff/horde.toml droop --corner tt``, schematic), with the
buffer and comparator of the first landing; the README gives the figures of the present blocks:

.. list-table::
   :header-rows: 1

   * - figure
     - 30 mA, falling edges
     - 60 mA, rising edges
   * - droop_mv
     - 156.19
     - 338.94
   * - min_after_rising
     - 0
     - 1
   * - stored_error_mv (signed)
     - 1.74 (-1.74)
     - 1.91 (-1.91)
   * - code_error_mv (signed)
     - 1.80 (-1.80)
     - 0.95 (+0.95)
   * - done_delay_ns
     - 40.3
     - 40.4
   * - idd_avg_ua
     - 222.3
     - 221.7
   * - conversion_error_mv
     - +0.05
     - +3.02
   * - hold_loss_mv
     - +10.09
     - +7.64
   * - code
     - 210
     - 165
   * - CPU
     - 871 s
     - 981 s

The rail before the step was 0.99999 V in both. In these runs ``hold_loss_mv`` took its
reference 0.5 ns after the holder's last track fall, when the comparator's kick already held
the node 11.9 mV (30 mA) and 9.7 mV (60 mA) below the rail minimum, so the two figures above
read that kick, not a loss. The deck now takes the reference 9 ns after the track fall, at the end of the slot,
once the kick has returned (0.2 ns after the fall, the kick is already on the node).
