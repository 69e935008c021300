Droop bench: starting state of the DLDO
=======================================

With the integrator started at 3 units, the rail sat at 0.998 V and the loop was still
winding up when the step came, which added current and cut the 10 mA droop to 39 mV, outside
its 45 to 60 mV window (droop run at tt, 10 mA, schematic). Started at 3.1 units, the rail
sits at 1.001 V and the bench rail alone gives 53, 152 and 345 mV for 10, 30 and 60 mA.

That start suited tt alone: the unit current moves with the corner, so the rail sat at
0.985 V at ss_cold and 1.026 V at ff_hot when the step came. The DLDO now takes its state from
the operating point: a conductance ``g0`` of 1e-7 of the update rate holds the sampled error
and the accumulator at zero error there, and the rail starts at 1.0000 V at all three corners
(rail bench). See bench_dldo_corners.rst.
