Comparator layout
=================

``layout/comparator.tcl`` draws ``comparator`` in Magic from the kit's device
generators and four kit standard cells; ``make layout`` writes
``build/layout/comparator.gds``. The layout is mirror-symmetric about a
vertical axis at x = 0 (kit cells aside), and the inputs enter along the south
edge, which faces the sample-and-hold.

Floorplan
---------

From south to north, x from -18.8 to 18.8 um, y from 0.25 to 35.85 um:

============ ============= ==============================================================
Band         y (um)        Contents
============ ============= ==============================================================
inputs       0.25 to 2.35  Metal2 tracks ``hold_a``, ``hold_b``, ``top``, ``top_ref``
pairs        2.75 to 8.3   both input pairs, eight 10 um halves in one row; taps at the ends
channel 1    8.75 to 13.9  pair sources and drains, with ``vss`` shields
mode row     14.2 to 16.5  series switches, mode devices, tail on the axis; PMOS switches
                           and the drain, source and ``int`` resets in a well at each end
channel 2    17.1 to 20.9  tail, ``vdd``, ``sar_n``, ``sar_p``, ``cmp_clk``, ``vdd`` shield,
                           ``int_p`` and ``int_n`` on one level
latch row    21.2 to 24.5  latch NMOS beside a tap on the axis, latch PMOS and latch
                           resets in a well on each side
channel 3    25.1 to 28.3  ``vdd``, ``vss``, ``lat_p``, ``lat_n``, ``vss``, SR latch nets
cell row     29.1 to 32.9  ``sg13g2`` cells: mode decode, sense inverters on the axis, SR
                           latch, output drivers
top          33.3 to 35.85 SR latch nets over the cells; ``sar``, ``out``, ``valid``
============ ============= ==============================================================

Routing: Metal2 stubs go up into a channel, Metal4 stubs come down into one,
Metal3 runs along the channels, Metal1 takes each gate to its track. ``vss``
and ``vdd`` are Metal4 rails at x = -18.6 and 18.6 um.

========= ====== ============================================
Port      Layer  Place
========= ====== ============================================
hold_a    Metal2 south edge, y 0.4
hold_b    Metal2 south edge, y 1.0
top       Metal2 south edge, y 1.6
top_ref   Metal2 south edge, y 2.2
cmp_clk   Metal3 west end of its track, y 19.5
sar       Metal2 north edge
out       Metal2 north edge
valid     Metal2 north edge
vss       Metal4 west rail
vdd       Metal4 east rail
========= ====== ============================================

Area: 1338.6 um2 (37.6 by 35.6 um), signoff ``comparator.area_um2``.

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
each net to all others; devices' own junctions not included. Total wiring
182.1 fF (``comparator.wiring_fF``).

============ ======== ============ ========
Net          fF       Net          fF
============ ======== ============ ========
lat_p        9.23     lat_n        9.48
int_p        9.44     int_n        9.34
drain_ap     16.78    drain_an     16.05
drain_bp     16.21    drain_bn     15.41
set          3.49     clear        4.65
============ ======== ============ ========

Coupling of the latch nodes: ``lat_p`` to ``lat_n`` 2.99 fF; ``lat_p`` to
``vss`` 3.32 and to ``vdd`` 1.75 fF, ``lat_n`` to ``vss`` 3.51 and to ``vdd``
1.74 fF. ``int_p`` and ``int_n`` see 0.58 fF each from ``cmp_clk``.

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
ss_cold  1.0       2.78             2.23
ff_hot   0.65      2.08             1.65
ff_hot   1.0       2.05             1.70
======== ========= ================ =========

The row's 2.5 ns holds at tt and ff_hot and is missed at ss_cold, worst in
the capture pair at vcm 1.0 for -1 mV (2.78 ns against 2.48 ns for +1 mV).
