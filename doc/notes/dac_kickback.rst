Code-dependent kickback on the top plate
========================================

With the replica's bottom plate tied straight to ``vss``, the comparator's
kickback (about 80 fC, a 47 mV common dip at tt) met different impedances on
the two inputs. The array's bottom plates hang on their switches and, for set
bits, on ``vref``, so the top plate moved up to 22 mV more than the replica
during the decision. The code-edge error ran from +9.5 mV at code 1 to -4.7 mV
at code 255 (code_edge, tt).

The replica's bottom plate now reaches ``vss`` through an always-on NMOS equal
to the array's ``vss`` switches, with the array's junction and wire load. The
``vref`` switches were widened to bring their resistance close to that of the
``vss`` switches, and the ``vref`` decoupling is 10 pF. The PMOS to NMOS
resistance ratio moves over the corners, so the width was chosen by a sweep of
0.5 to 0.8 um a unit. At 0.7 um the worst edge error is
0.97 mV, at ff_hot (code_edge, every corner).
