Tracking time at ss_cold
========================

With a 5/0.13 um switch the 350 mV step at 0.65 V settled to 0.2 mV in 6.6 ns
at ss_cold, over the 6.5 ns of the slot, with a tail time constant of 0.76 ns.
The gate sits at the rail plus 1.02 V there, and the body effect at 0.65 V
leaves about 0.43 V of overdrive. The switch is now 5.5 um with a 13 um square
boost capacitor and a 3 um pass PMOS, and the same step settles in 5.9 ns.

On the drawn block 23 fF of wiring on the gate and top plate, and a weak mux
behind the tracking node, took this to 7.5 ns at 0.955 V. A 17 um boost
capacitor and a 1 um mux switch bring it to 6.0 ns (note on bootstrap wiring).
