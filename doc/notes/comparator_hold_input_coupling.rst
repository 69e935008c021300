Comparator: coupling between the hold inputs
============================================

With both blocks extracted, the hold-node step for a 350 mV rail recovery rose from 0.21 to
0.25 mV (comparator from its schematic) to 0.54 to 0.65 mV (``signoff sim
signoff/core.toml hold_step``, three corners). The comparator's ``hold_a`` and ``hold_b``
input tracks ran side by side in Metal2 across the pair row and held 3.4 fF between them.
While one branch holds, the other tracks the rail, so that capacitance acts as rail-to-hold
capacitance and added about 0.39 mV.

Fix: ``vss`` tracks between ``hold_a`` and ``hold_b`` and between ``hold_b`` and ``top``;
0.13 fF is left. The step is then 0.241, 0.219 and 0.263 mV at tt, ss_cold and ff_hot, still
over 0.25 mV at ff_hot (``signoff/pending``). ``decision_time`` stays at 2.35 ns worst.
