Droop bench: damping of the DLDO loop
=====================================

With pass units that carry a set current, the units lost the damping of the old triode
devices, whose current rose as the rail fell. Tuned for the droop windows alone (proportional
18 units/V, integral 32, error clip 0.18 V), the loop's zero sat above its crossover and the
rail rang: 34 mV peak to peak from 500 to 700 ns after a 10 mA step and 312 mV after 60 mA
(rail bench, tt, ngspice). The loop is now proportional-led: 50 units/V, 11 units per volt
and update in the accumulator, the accumulator's error clipped at 0.18 V. The rail then rises
0.7 to 2.9 mV in the first 10 ns after its minimum (the former bench: 1.0 to 2.9 mV) and
overshoots by 9, 27 and 45 mV after 10, 30 and 60 mA (rail bench, tt, both edges).
