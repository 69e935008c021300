Mux bootstrap from the operating point
======================================

A bootstrap holds its boost only after its capacitor has been charged in the
off phase, and the selected mux side stays on from the operating point until
``sel_a`` first changes. In the first version the selected side came up with its
gate at 0.1 V and ``buf_in`` floating at -0.08 V. Its bottom plate was pulled
up by the off leakage of a reset device whose source was a phase line, so the
pass PMOS never turned on.

The bottom-plate reset is now a stack of three NMOS to ``vss``. From the
operating point the selected side then sits with its gate near ``vdd``, which
passes the hold node to ``buf_in`` weakly but correctly (about 0.2 V of gate
drive at 1.0 V). It is boosted from the first swap on. The benches cycle both
mux sides once before they measure.
