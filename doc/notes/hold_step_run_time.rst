Hold-step bench: time step
==========================

The hold-step deck ran with a 10 ps time step ceiling (``tran 10p 235n``), so every run took
at least 23,500 steps, most of them on flat holds. With a 0.1 ns ceiling the edges set the
steps. Copies of the clean-clone run folders of d9ab14d (extracted sample_hold and
comparator), run side by side:

======== ========================= ========================= =============================
Corner   step a / b, 10 ps (mV)    step a / b, 0.1 ns (mV)   CPU, 10 ps / 0.1 ns (s)
======== ========================= ========================= =============================
tt       0.1629 / 0.1636           0.1633 / 0.1638           111.5 / 21.1
ss_cold  0.1490 / 0.1427           0.1490 / 0.1426           113.5 / 18.7
ff_hot   0.1735 / 0.1779           0.1745 / 0.1782           97.8 / 22.0
======== ========================= ========================= =============================

The figures agree within 1 uV against the row's 0.25 mV, so the deck runs with the 0.1 ns
ceiling. The planted fault ``hold_wire_rail`` runs the same deck.
