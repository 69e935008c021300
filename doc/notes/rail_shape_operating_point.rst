Rail shape bench: operating point
=================================

The rail_shape bench first drove the rail from its PWL source through 0.05 ohm into 10 nF, the
droop bench's decoupling with a 0.5 ns corner. At ss_cold every run failed its operating point
after gmin stepping, source stepping and the transient fallback ("timestep too small"), while
the same deck converged at ff_hot. ``pivtol=1e-18 pivrel=1e-5 itl1=500``, 50 gmin and source
steps, a shunt of 1e12 and a ``trig`` without its flip-flop each still failed, and so did
0.2 ohm into 2.5 nF. The stiff source puts 20 S on the rail beside the core's leakage-only
nodes, which is the likely cause; it was not traced further.

The source is now 0.5 ohm into 1 nF, as in the hold bench, with the same 0.5 ns time
constant. Its operating point converges by dynamic gmin stepping at ss_cold (10 s, op alone).

At tt, with the kit-cell controller, the operating point then failed the same way. A deck
parameter ``pivots`` = 1 set ``pivtol=1e-18 pivrel=1e-5 itl1=500`` before the run, and the
tt operating point converged with it by dynamic gmin stepping (43 s, op alone). At ss_cold the
same options failed the operating point (300 mV, 5 ns after a falling edge).

The parameter is gone: on the tree of 8062e81 the tt operating point converges by dynamic gmin
stepping with both controller views without it. That the outcome turns on the order of the
netlist, and what in the circuit makes it so, is in "Rail shape bench: DC state of the
whole circuit".
