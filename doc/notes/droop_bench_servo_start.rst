Droop bench: operating point of the pass-unit servo
===================================================

The pass units' common gate is servoed by an integrator so that a replica unit carries
``iu``. Left unbounded, the operating point at ss_cold settled on a gate at 116 V, where the
replica model gave its 2 mA through no channel; the rail then rang and lost regulation (rail
bench, ss_cold, 30 mA: minima at 450 to 570 ns). Bounding the gate with a tanh of the
integrator state stalled Newton's method instead: the state ran to -1.9e10 V where the tanh is
flat, and the transient operating point left the rail at 1.07 V at tt and ss_cold. The gate is
now the integrator node itself, with a conductance of 0.1 S that pulls it back only outside
0 to ``vldo``. The operating point converges at all three corners with the gate at 0.205 V
(ss_cold), 0.280 V (tt) and 0.386 V (ff_hot), the replica at 2.000 mA and the rail at
1.0000 V.
