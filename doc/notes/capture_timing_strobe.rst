Capture timing: strobe before the decision
==========================================

With the comparator sized for offset, the slot bench kept the holder in every
slot (``slot_errors`` 26, ``slot_cases`` 2, ``update_ns`` 0 at tt, ss_cold and
ff_hot; slot bench, schematic). The registers were clocked from tap 5,
1.75 to 1.80 ns after the edge at tt, and the new comparator's ``valid`` rose
1.75 to 1.97 ns after it for inputs of 5 to 40 mV. A decision of 1 mV at
1.0 V common mode comes later still, about 2.3 ns at tt and 2.8 ns at
ss_cold.

The strobe now comes from tap 8 and the window end and the end of
``cmp_clk`` from tap 10, so the holder's static term still settles before the
window closes. A first trial with the strobe half a cell earlier passed the
holder register but left ``higher`` stale in one slot at tt and one at
ss_cold, because ``kept`` went through an ``xor2`` and a ``nand2`` and settled
0.17 ns after ``valid``, 0.04 ns before the register clock. ``kept`` is now
a ``mux2`` on ``out`` between two ``nand2`` of ``valid``, as fast as the holder
register's own input.

Timing at the register after the fix (slot bench while its first slots still
stepped by 1 mV at 1.0 V, schematic, waveforms of the same deck), in ns after
the ``clk`` edge:

========= ================ ============ ============ ============ ============
Corner    latest ``valid`` register     static term  window end   ``track``
                           clock                                  rises
========= ================ ============ ============ ============ ============
tt        2.41             2.78, 2.88   3.09, 3.20   3.36, 3.50   3.72, 3.75
ss_cold   2.77             3.19, 3.39   3.64, 3.84   3.80, 4.07   4.28, 4.41
========= ================ ============ ============ ============ ============

Pairs are rising and falling edges. The latest ``valid`` at tt is a 0.36 mV
decision at 1.0 V common mode (slot 2). At ss_cold the 1 mV rail steps near
1.0 V leave 1 to 6 mV between the hold nodes, so the bench does not reach a
1 mV decision there. The bench now steps by 2 mV near 0.95 V, inside the
converted range, and still leaves hold-node differences from 0.05 mV
(ss_cold) to 0.77 mV (tt) there, so the rail step does not set the decision's
input at that level either. The comparator's own bench gives 2.17 ns from its clock
for 1 mV at 1.0 V (2.82 ns from the edge), which with the ``kept`` mux and the
register setup lands at the rising-edge strobe with almost no margin.

The chain delays rising edges less than falling ones (0.2 ns at tap 8 at
ss_cold), and the comparator does not see the edge kind, so the rising-edge
slots set the margin.
