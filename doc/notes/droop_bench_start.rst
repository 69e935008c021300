Droop bench: starting state of the DLDO
=======================================

With the integrator started at 3 units, the rail sat at 0.998 V and the loop was still
winding up when the step came, which added current and cut the 10 mA droop to 39 mV, outside
its 45 to 60 mV window (droop run at tt, 10 mA, schematic). Started at 3.1 units, the rail
sits at 1.001 V and the bench rail alone gives 53, 152 and 345 mV for 10, 30 and 60 mA.
