Comparator layout
=================

.. image:: comparator_layout.png
   :width: 600

Picture of ``build/layout/comparator.gds`` written by ``make png`` (``layout/png.py``, KLayout).

``layout/comparator.tcl`` draws ``comparator`` in Magic from the kit's device
generators and four kit standard cells; ``make layout`` writes
``build/layout/comparator.gds``. The layout is mirror-symmetric about a
vertical axis at x = 0 (kit cells aside), and the inputs enter along the south
edge, which faces the sample-and-hold.

Floorplan
---------

From south to north, x from -18.8 to 18.8 um, y from -0.95 to 46.35 um:

============ ============== ==============================================================
Band         y (um)         Contents
============ ============== ==============================================================
inputs       -0.95 to 2.35  Metal2 tracks ``hold_a``, ``vss``, ``hold_b``, ``vss``, ``top``,
                            ``top_ref``
pairs        2.75 to 8.3    both input pairs, eight 10 um halves in one row; taps at the ends
channel 1    8.75 to 18.05  pair sources, then the four pair drains, each between two ``vss``
                            tracks
mode row     18.15 to 20.7  series switches, mode devices, tail on the axis (its ``vss``
                            strip ends on the top ``vss`` track of channel 1); PMOS switches
                            and the drain, ``int`` and source resets in a well at each end
channel 2    21.15 to 26.85 tail, ``vdd``, ``sar_n``, ``sar_p``, ``cmp_clk``, ``vdd``,
                            ``int_p`` and ``int_n`` on one level
latch row    27.2 to 30.5   latch NMOS beside a tap on the axis, latch PMOS and latch
                            resets in a well on each side
channel 3    30.95 to 35.75 ``vdd``, ``vss``, ``lat_p``, ``lat_n``, ``vss``, mode decode nets
cell row     36.6 to 40.4   ``sg13g2`` cells: mode decode, output driver, SR latch gates and
                            sense inverters mirrored about the axis, ``valid`` chain
top          40.95 to 46.35 ``set`` and ``clear`` between ``vss`` tracks, ``out_int``,
                            ``out_b``; ``sar``, ``out``, ``valid`` at the north edge
============ ============== ==============================================================

Routing: Metal2 stubs go up into a channel, Metal4 stubs come down into one,
Metal3 tracks 0.9 um apart run along the channels, Metal1 takes each gate to its
track. Pair, latch and ``set``/``clear`` tracks run symmetric about the axis or
over equal lengths; every stub of ``lat_p`` or ``lat_n`` spans both latch
levels, as do the drain stubs that would otherwise load one drain of a
pair more than the other (below), and the SR latch outputs rise through the
cell row in Metal4 at mirrored places. ``vss`` and ``vdd`` are Metal4 rails at x = -18.6 and 18.6 um,
with every supply track the full width.

========= ====== ============================================
Port      Layer  Place
========= ====== ============================================
hold_a    Metal2 south edge, y -0.8
hold_b    Metal2 south edge, y 0.4
top       Metal2 south edge, y 1.6
top_ref   Metal2 south edge, y 2.2
cmp_clk   Metal3 west end of its track, y 24.9
sar       Metal2 north edge
out       Metal2 north edge
valid     Metal2 north edge
vss       Metal4 west rail
vdd       Metal4 east rail
========= ====== ============================================

Area: 1778.5 um2 (37.6 by 47.3 um), signoff ``comparator.area_um2``.

The ``vss`` tracks between ``hold_a`` and ``hold_b`` and between ``hold_b`` and ``top``
came with the hold-step row of the sample-and-hold: while one branch holds, the other
tracks the rail, and the two input tracks side by side held 3.4 fF between the hold
nodes, which moved the holder 0.39 mV more on a 350 mV recovery. With the shields the
extraction holds 0.13 fF (``signoff extract signoff/core.toml comparator``), and
``decision_time`` is 2.24 ns worst, ss_cold, vcm 1.0 (``signoff sim
signoff/core.toml decision``, three corners, extracted).

Common centroid
---------------

Each input device of the schematic (20 um, ng = 4, L 0.5 um) is two
instances of 10 um, ng = 2; LVS merges them. The eight halves form one row,
west to east:

====== ====== ====== ====== ====== ====== ====== ======
-9.8   -7.0   -4.2   -1.4   1.4    4.2    7.0    9.8
====== ====== ====== ====== ====== ====== ====== ======
in_ap  in_an  in_bp  in_bn  in_bn  in_bp  in_an  in_ap
====== ====== ====== ====== ====== ====== ====== ======

Both halves of every device lie at the same distance either side of the axis,
so both pairs, capture (``in_ap``, ``in_an``) and SAR (``in_bp``, ``in_bn``),
have their centroid on the axis. Each half has its drain on the middle strip.
The switches, latch devices and resets of the ``p`` side lie west of the axis
and those of the ``n`` side are their mirror images.

Wiring capacitance
------------------

Extracted wiring capacitance (``signoff extract``, Magic, capacitance only),
each net to all others; the devices' own junctions not included. Total wiring
170.8 fF (``comparator.wiring_fF``, ``signoff run signoff/core.toml --only
drc,lvs,pex``).

============ ======== ============ ========
Net          fF       Net          fF
============ ======== ============ ========
lat_p        8.36     lat_n        8.39
int_p        8.83     int_n        8.72
drain_ap     11.99    drain_an     11.85
drain_bp     11.62    drain_bn     11.76
set          4.37     clear        4.52
============ ======== ============ ========

Coupling of the latch nodes: ``lat_p`` to ``lat_n`` 2.73 fF; ``lat_p`` to
``vss`` 2.91 and to ``vdd`` 1.68 fF, ``lat_n`` to ``vss`` 2.95 and to ``vdd``
1.68 fF. ``int_p`` and ``int_n`` see 0.64 fF each from ``cmp_clk``.

A pair's offset without mismatch follows the difference of its drains' wiring
load, about 1.4 mV/fF whatever the other node is, except the pair's own source
and partner drain (cause in ``doc/notes``, comparator layout: one-sided
decisions at 1 mV). The SAR pair's switch stubs and all four reset stubs go
down to the lower drain track of their pair, and the capture pair's stubs up
from the pair row to the higher one. Each drain's load then matches its
mirror image's:

========= ============================== ==================== ===========
Mode      Drain, mirror                  Load less mirror     Of which to
                                         (fF)                 the idle pair
========= ============================== ==================== ===========
SAR       ``drain_bp``, ``drain_bn``     -0.01                +0.24
capture   ``drain_ap``, ``drain_an``     -0.08                -0.36
========= ============================== ==================== ===========

Load: wiring to every node but the pair's own source and partner drain. The
idle-pair part comes from the pair row, where ``in_bp`` stands beside
``in_an`` and ``in_bn`` beside its own mirror half; the drains' ``vss``
wiring balances it.

Offset without mismatch (offset bench, tt, ``--samples 0``, extracted):
-0.01 mV for the capture pair at vcm 0.65 and 1.0 V, +0.07 and +0.05 mV for
the SAR pair (before the stubs were balanced +0.60 and +0.74 mV). The
schematic keeps 0.01 mV or less for both.

With mismatch, SAR pair at vcm 1.0 (``signoff sim signoff/horde.toml offset
--corner tt --samples 30 --at sar=1 --at vcm=1.0``, extracted): sigma
2.66 mV over 30 samples, mean -0.09 mV, no wrong sign, decision 1.79 ns at
worst; row ``comparator_offset`` allows 4 mV.

Decision time
-------------

Row ``decision_time`` of ``signoff/core.toml``, bench ``bench/decision.sp``:
1 mV, both signs, both pairs, from the rise of ``cmp_clk`` (a
``sg13g2_buf_2``) to the rise of ``valid``; inputs through 1 kohm onto 3 pF
hold and 2 pF array capacitors; ``out`` and ``valid`` loaded by capture_timing's
gates. Slowest of the two decisions of each pair and sign, ns; the row takes
the worst of the eight.

======== ========= ======== ======== ========== ========== =========
Corner   vcm (V)   capture  capture  SAR +1 mV  SAR -1 mV  Schematic
                   +1 mV    -1 mV
======== ========= ======== ======== ========== ========== =========
tt       0.65      1.80     1.80     1.80       1.79       1.51
tt       1.0       1.83     1.83     1.83       1.82       1.61
ss_cold  0.65      2.12     2.11     2.12       2.10       1.76
ss_cold  1.0       2.24     2.22     2.23       2.21       1.95
ff_hot   0.65      1.65     1.66     1.67       1.64       1.41
ff_hot   1.0       1.65     1.66     1.66       1.64       1.47
======== ========= ======== ======== ========== ========== =========

Extracted layout, tail 2.5/1 um (``signoff sim signoff/core.toml decision
--corner tt,ss_cold,ff_hot``; the schematic column with ``--schematic``).
The row's 2.5 ns holds at every corner, 2.24 ns at worst, the capture
pair's +1 mV decision at ss_cold, vcm 1.0; the two signs of each pair decide
within 0.025 ns of each other. Before the drain stubs were balanced the SAR
pair's +1 mV decision took 2.35 ns there, 0.2 ns more than -1 mV. With the
1.75/1 um tail the block then took 2.53 and 2.68 ns at ss_cold; its wiring's
delay is spread over every stage, and the attempts to cut it in the layout
are in ``doc/notes`` (comparator decision time at ss, -40 C).

Benches of signoff/horde.toml
-----------------------------

``signoff/horde.toml`` simulates the extracted comparator in every bench that
holds it. At tt, before the drain stubs were balanced; the last two columns
are the block with the 1.75/1 um tail, before the tail was widened:

==================================== ============ ============ =========
Figure                               Extracted,   Extracted,   Schematic,
                                     2.5 um tail  1.75 um tail 1.75 um
                                                               tail
==================================== ============ ============ =========
offset sigma, capture,               2.25, 2.90   1.05, 1.10   0.99, 2.05
vcm 0.65, 1.0 (mV)
offset sigma, SAR,                   1.69, 2.09   2.12, 2.24   2.02, 2.51
vcm 0.65, 1.0 (mV)
offset samples                       10           5            5
offset bench decision_ns, worst      1.80         2.07         1.82
cmp_idd_ua at vcm 0.65, 1.0          40.6, 47.3   38.6, 44.8   34.3, 40.9
slot: slot_errors, slot_cases        0, 8         1, 8         0, 8
slot: bias_errors                    0            2            0
slot: decision_bias_mv               +0.475
slot: cmp_ns, update_ns              0.492, 3.172 0.486, 3.181 0.473, 3.173
slot: idd_ua                         102.9        99.5         93.2
==================================== ============ ============ =========

Runs of the first column: ``signoff sim signoff/horde.toml offset --corner tt
--samples 10 --at sar=0,1 --at vcm=0.65,1.0`` (sigma and the worst
decision_ns), the same with ``--samples 0`` (cmp_idd_ua, nominal, sar 0), and
``signoff sim signoff/horde.toml slot --corner tt``. Ten samples give the
sigma only roughly, five more roughly still; the layout draws each half of an
input device on its own, so a sample of the layout is not the same draw as
the schematic's sample of that number. With the 1.75/1 um tail the slot
error was slot 12, hold nodes 0.71 mV apart near 0.785 V: the holder was
chosen right but ``higher`` was wrong; with the 2.5/1 um tail every slot
holds.
