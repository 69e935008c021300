Decision memory from the output latch
=====================================

The first comparator drove a NAND set-reset latch straight from the two latch
nodes. A NAND input loads its node by an amount that depends on the state of
the other input, so each decision favoured the previous one. The offset bench
found the rising crossing at +2.9 to +3.9 mV and the falling one at the mirror
value with no mismatch (offset, tt, vcm 0.65, sar 0).

Each latch node now drives one ``sg13g2_inv_1``, and the set-reset latch (two
``nor2``) sits behind these inverters. Both nodes see the same load whatever
the stored state. The hysteresis fell to 0.18 mV, which is the 0.1 mV step of
the fine ramp (offset, tt, every vcm and sar).
