Comparator layout: decision time at ss, -40 C
=============================================

The drawn comparator decided 1 mV in 2.53 ns at vcm 0.65 and 2.68 ns at
vcm 1.0 at ss_cold, against 2.5 ns (row ``decision_time``, extracted); the
schematic took 2.01 and 2.23 ns. Its 161.5 fF of wiring added about 0.45 ns,
and the SAR pair's +0.6 mV of offset without mismatch made its +1 mV decision
0.2 ns slower than its -1 mV one.

Cause
-----

The wiring's delay is spread over every stage. Decision bench at ss_cold,
vcm 1.0, SAR pair, +1 mV, times after the rise of ``cmp_clk`` at half the
supply (scratch run of the extracted netlist, waveforms of the same deck):

================= ============== ================
Node              Extracted (ns) Wiring removed
================= ============== ================
``int_p`` falls   0.83           0.64
``lat_p`` falls   1.84           1.47
``set`` rises     2.33           1.79
``valid`` rises   2.68           2.04
================= ============== ================

Scratch runs of the same deck with the wiring capacitors of one group of nets
set to zero, worst of the SAR pair's and the capture pair's decisions:

=============================================== =========== ==========
Group removed                                   SAR +1 mV   capture
=============================================== =========== ==========
none                                            2.68        2.57
pair drains (41.3 fF)                           2.49        2.50
pair sources and tail (25.8 fF)                 2.58        2.55
latch sources ``int_p``, ``int_n`` (17.5 fF)    2.53        2.47
latch nodes (14.0 fF)                           2.57        2.44
SR latch, ``valid`` and ``out`` nets (24.2 fF)  2.60        2.45
only ``lat_p`` to ``lat_n`` (2.72 fF)           2.58        2.47
all (161.5 fF)                                  2.04        2.05
=============================================== =========== ==========

No single group carries more than 0.2 ns, and a group's wiring cannot be
removed, only thinned, so no change of the layout alone meets 2.5 ns with
margin.

Attempts
--------

1. A ``vss`` track between ``lat_p`` and ``lat_n`` in channel 3 (layout,
   extracted): their coupling fell from 2.72 to 2.07 fF, but each latch node
   rose from 8.36 to 8.91 fF. Most of the coupling lies where each node's
   stubs cross the other's level and in the gate stubs, not beside the
   tracks. Even with the whole coupling gone the capture pair gains
   0.1 ns (table above). Not kept.
2. ``drain_bn`` and ``drain_bp`` exchanged in channel 1 (layout, extracted),
   so the SAR drains' switch stubs, not the capture drains', run together the
   longer way: offset without mismatch (offset bench, tt) went from +0.55 and
   +0.66 mV to +0.26 and +0.30 mV for the SAR pair, but from -0.01 to -0.51
   and -0.60 mV for the capture pair. Not kept.
3. Tail 2.5/1 um instead of 1.75/1 um (schematic and layout). Kept; figures
   below.

Cause of the SAR pair's offset
------------------------------

The idle pair's drains and source float at ``vdd`` while the other pair
decides, and the deciding drains couple to them. In the SAR mode
``drain_bp`` sees 1.77 fF to ``drain_ap``, 0.28 fF to ``drain_an`` and
0.26 fF to ``src_a``, and ``drain_bn`` 1.42, 0.15 and 0.14 fF to their mirror
images: 0.6 fF more. Two causes add up:

- On the west side the down stubs of ``drain_bp``'s switches and reset run
  beside those of ``drain_ap`` down to the ``drain_bp`` track, on the east
  side those of ``drain_bn`` and ``drain_an`` only down to the higher
  ``drain_bn`` track (0.35 fF).
- In the pair row ``in_an`` stands beside ``in_bp`` and ``in_ap`` beside the
  tap, so ``drain_bp`` sees ``src_a`` and ``drain_an`` more than ``drain_bn``
  sees them (0.25 fF). No one-row common centroid avoids this.

In the capture mode the same two causes cancel (``drain_ap`` 2.04 fF to the
idle nodes, ``drain_an`` 2.05 fF), which is why the capture pair keeps
-0.01 mV and the channel order alone cannot fix both modes. A coupling
between ``drain_bn`` and ``src_a`` counts only in the SAR mode: raised by
0.52 fF in the extracted netlist it left +0.04 mV at vcm 1.0 and +0.05 mV at
vcm 0.65 (scratch offset runs, tt). It was not drawn: the drain stubs were
balanced instead, which also counts the drains' ``vss`` wiring (comparator
layout: one-sided decisions at 1 mV); the SAR pair keeps +0.07 and +0.05 mV,
and ``decision_time`` is 2.24 ns worst.

Result
------

Tail 2.5/1 um, extraction of the drawn layout (161.7 fF of wiring),
row ``decision_time`` (``signoff sim signoff/core.toml decision``), worst of
eight decisions, ns:

======== ========= ========= ========== ========== =========
Corner   vcm (V)   capture   SAR +1 mV  SAR -1 mV  schematic
======== ========= ========= ========== ========== =========
tt       0.65      1.79      1.88       1.74       1.51
tt       1.0       1.83      1.95       1.77       1.61
ss_cold  0.65      2.12      2.20       2.05       1.76
ss_cold  1.0       2.24      2.35       2.15       1.95
ff_hot   0.65      1.66      1.78       1.59       1.41
ff_hot   1.0       1.66      1.82       1.58       1.47
======== ========= ========= ========== ========== =========

The row's 2.5 ns is met at every corner, 2.35 ns at worst. Offset bench, tt,
extracted, 10 samples (seeds 1 to 10): sigma 2.25 and 2.90 mV for the capture
pair at vcm 0.65 and 1.0, 1.69 and 2.09 mV for the SAR pair, no wrong sign.
Without mismatch the capture pair keeps -0.01 mV and the SAR pair +0.60 and
+0.74 mV, so the SAR pair's +1 mV decision stays the slowest.

Slot bench, tt, with this comparator extracted (``signoff sim
signoff/horde.toml slot --corner tt``): ``slot_errors`` 0 of 8 cases,
``bias_errors`` 0, ``decision_bias_mv`` +0.475, ``cmp_ns`` 0.492,
``update_ns`` 3.172. With the 1.75/1 um tail the same bench had one slot
error (slot 12) and two bias errors.
