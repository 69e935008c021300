Comparator layout
=================

``layout/comparator.tcl`` draws ``comparator`` in Magic from the kit's device
generators and four kit standard cells; ``make layout`` writes
``build/layout/comparator.gds``. The layout is mirror-symmetric about a
vertical axis at x = 0 (kit cells aside), and the inputs enter along the south
edge, which faces the sample-and-hold.

Floorplan
---------

From south to north, x from -18.8 to 18.8 um, y from 0.25 to 46.35 um:

============ ============== ==============================================================
Band         y (um)         Contents
============ ============== ==============================================================
inputs       0.25 to 2.35   Metal2 tracks ``hold_a``, ``hold_b``, ``top``, ``top_ref``
pairs        2.75 to 8.3    both input pairs, eight 10 um halves in one row; taps at the ends
channel 1    8.75 to 18.05  pair sources, then the four pair drains, each between two ``vss``
                            tracks
mode row     18.15 to 20.7  series switches, mode devices, tail on the axis; PMOS switches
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
levels, and the SR latch outputs rise through the cell row in Metal4 at
mirrored places. ``vss`` and ``vdd`` are Metal4 rails at x = -18.6 and 18.6 um,
with every supply track the full width.

========= ====== ============================================
Port      Layer  Place
========= ====== ============================================
hold_a    Metal2 south edge, y 0.4
hold_b    Metal2 south edge, y 1.0
top       Metal2 south edge, y 1.6
top_ref   Metal2 south edge, y 2.2
cmp_clk   Metal3 west end of its track, y 24.9
sar       Metal2 north edge
out       Metal2 north edge
valid     Metal2 north edge
vss       Metal4 west rail
vdd       Metal4 east rail
========= ====== ============================================

Area: 1733.4 um2 (37.6 by 46.1 um), signoff ``comparator.area_um2``.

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
161.5 fF (``comparator.wiring_fF``).

============ ======== ============ ========
Net          fF       Net          fF
============ ======== ============ ========
lat_p        8.36     lat_n        8.39
int_p        8.83     int_n        8.72
drain_ap     11.56    drain_an     11.36
drain_bp     11.54    drain_bn     11.12
set          4.37     clear        4.52
============ ======== ============ ========

Coupling of the latch nodes: ``lat_p`` to ``lat_n`` 2.73 fF; ``lat_p`` to
``vss`` 2.91 and to ``vdd`` 1.68 fF, ``lat_n`` to ``vss`` 2.95 and to ``vdd``
1.68 fF. ``int_p`` and ``int_n`` see 0.64 fF each from ``cmp_clk``. The SAR
pair's drains differ most: ``drain_bp`` couples 0.35 fF more to ``drain_ap``
than ``drain_bn`` to ``drain_an``, because the switch stubs of ``drain_bp``
run beside those of ``drain_ap`` down to a lower track.

Offset without mismatch (offset bench, tt, ``--samples 0``): extracted
-0.01 mV for the capture pair at vcm 0.65 and 1.0 V, +0.55 and +0.66 mV for the
SAR pair; the schematic 0.01 mV or less for both.

Decision time
-------------

Row ``decision_time`` of ``signoff/core.toml``, bench ``bench/decision.sp``:
1 mV, both signs, both pairs, from the rise of ``cmp_clk`` (a
``sg13g2_buf_2``) to the rise of ``valid``; inputs through 1 kohm onto 3 pF
hold and 2 pF array capacitors; ``out`` and ``valid`` loaded by capture_timing's
gates. Worst of eight decisions, ns.

======== ========= ================ =========
Corner   vcm (V)   Extracted layout Schematic
======== ========= ================ =========
tt       0.65      2.20             1.75
tt       1.0       2.26             1.86
ss_cold  0.65      2.53             2.01
ss_cold  1.0       2.68             2.23
ff_hot   0.65      2.08             1.65
ff_hot   1.0       2.09             1.70
======== ========= ================ =========

The row's 2.5 ns holds at tt and ff_hot and is missed at ss_cold. The worst
decision there is the SAR pair's at +1 mV (2.68 ns against 2.48 ns at -1 mV);
the capture pair takes 2.45 ns at 0.65 V and 2.57 ns at 1.0 V for either sign.
In scratch runs of the same deck at ss_cold, 1.0 V, an earlier extraction of
this layout with all its wiring capacitors removed decided in 2.05 ns; with
those of one group of nets removed (pair drains, pair sources, latch sources,
latch nodes or the SR latch nets) it still took 2.53 to 2.74 ns, so no single
net carries the difference.

Benches of signoff/horde.toml
-----------------------------

``signoff/horde.toml`` simulates the extracted comparator in every bench that
holds it. At tt, against the schematic:

==================================== ================ =========
Figure                               Extracted layout Schematic
==================================== ================ =========
offset sigma, 5 samples, capture,    1.05, 1.10       0.99, 2.05
vcm 0.65, 1.0 (mV)
offset sigma, 5 samples, SAR,        2.12, 2.24       2.02, 2.51
vcm 0.65, 1.0 (mV)
offset bench decision_ns, worst      2.07             1.82
cmp_idd_ua at vcm 0.65, 1.0          38.6, 44.8       34.3, 40.9
slot: slot_errors, slot_cases        1, 8             0, 8
slot: bias_errors                    2                0
slot: cmp_ns, update_ns              0.486, 3.181     0.473, 3.173
slot: idd_ua                         99.5             93.2
==================================== ================ =========

Five samples give the sigma only roughly; the layout draws each half of an
input device on its own, so a sample of the layout is not the same draw as
the schematic's sample of that number. The slot error is slot 12, hold nodes
0.71 mV apart near 0.785 V: the holder is chosen right but ``higher`` is
wrong.
