Hold leakage through the mux
============================

The first hold transient of the block alone, at ff, 85 C and 0.65 V held with
the rail back at 1.10 V, moved the holder by -0.56 mV in 2 us, and -2.1 mV at
125 C. The node that was not selected moved by -0.03 mV, so the loss was in the
selected mux side. The bootstrap island of that side leaks through its charge
PMOS (gate and source equal), and its bottom plate leaks through the reset
stack, and both draw from ``buf_in``. The off side also leaked through the
bottom-plate switch, whose source sits at ground with its gate.

The bottom-plate switch is now a stack of two minimum NMOS, the charge PMOS is
0.15/0.5 um and the reset is a stack of three. The same transient then gave
-0.29 mV at 85 C and -1.06 mV at 125 C. A 1 um long charge PMOS saved a further
0.1 mV but left the boost capacitor short of charge after a 4 ns off time at
ss_cold, which slowed tracking through the mux.
