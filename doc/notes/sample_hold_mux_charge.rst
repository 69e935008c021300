Mux charge at holder swaps
==========================

The first mux had a bootstrapped NMOS per side with the boost capacitor's low
side on ``buf_in``. Each swap moved the new holder by -1.4 to -1.6 mV at tt over
0.65 to 0.955 V, with ``buf_in`` itself dipping 45 mV. The gate charge of the
switch that turns on, and the coupling of the switch that turns off, both come
through ``buf_in`` and end on the hold node that becomes the holder.

The fix keeps the bootstrapped mux and returns the charge on the new holder:
``on_a`` and ``on_b`` rise only when their hold node becomes the holder, and each
drives a 1.22 um square ``cap_cmim`` and a 0.46/0.5 um PMOS into its hold node.
The PMOS releases more charge at higher input, which follows the input
dependence of the loss. Scratch transients of the pedestal stimulus then gave
-0.14 to +0.15 mV at every corner over 0.65 to 0.955 V, and the pedestal bench
prints the result as ``mux_step_mv``.

The trim sizes depend on the mux device sizes. Any change to the mux switch or
its bootstrap needs the trim refitted on the pedestal bench at the three corners.

On the drawn block the bootstrap wiring takes 5 to 6.5 mV, and the trim is a
2.66 um square ``cap_cmim`` and a 4/0.5 um PMOS (note on bootstrap wiring).
