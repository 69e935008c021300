Operating-point fallback in the droop and start-up benches
==========================================================

The sign-off run noted that an operating point of the droop and start-up benches converged
only by ngspice's transient fallback, after gmin and source stepping had failed.

droop
  All three ff_hot runs (co-simulated controller) fell back, and the 60 mA run at ss_cold
  with the kit-cell controller failed outright (transient op, timestep too small). The bench
  DLDO's accumulator integrates exactly at DC, so the operating point leaves its count free
  and Newton wanders over the units' tanh steps; with the DLDO replaced by a fixed rail, the
  ff_hot point converged by source stepping.

  Fix: ``.nodeset`` of the accumulator nodes at 2.5, the 5 mA base load on 2 mA units. The
  ss_cold kit-cell operating point then converged by dynamic gmin stepping (rail 0.99999 V,
  accumulator 2.76; operating point alone, on the deck of ``make views CORNER=ss_cold``).

startup
  At ss_cold the supply is 0 V at time zero and every node floats on junction leakage at
  -40 C.

  Fix: ``.option rshunt=1e13``, as in the other benches. The operating point converged
  directly and ``t_ready_us`` stayed 2.0779 us (``signoff sim startup --corner ss_cold``).
