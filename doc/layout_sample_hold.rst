sample_hold layout
==================

.. image:: sample_hold_layout.png
   :width: 600

Picture of ``build/layout/sample_hold.gds`` written by ``make png`` (``layout/png.py``, KLayout).

``layout/sample_hold.tcl`` draws the block in Magic from the kit's device
generators (``sg13_lv_nmos``, ``sg13_lv_pmos`` with guard rings, ``cap_cmim``) and
the kit's standard cells, and wires it with metal2 stubs, metal3 tracks and
metal4 risers. ``make layout`` writes ``build/layout/sample_hold.gds``.

Floorplan
---------

The two branches are mirror images about the vertical axis x = 0, branch A to
the left. The hold node ports lie on topmetal1 at the axis, where the comparator
meets them. From the bottom:

============ ============ ====================================================
Rows         Height (um)  Contents
============ ============ ====================================================
hold         0 to 27      six 1 pF ``cap_cmim`` side by side, A1 A2 A3 | B1 B2 B3;
                          bottom plates one vss metal5 sheet, a vss topmetal1
                          shield between ``hold_a`` and ``hold_b``; the rail bus
                          on metal3 under the sheet
C0           27.5 to 32.3 hold, rail, ``buf_in`` and mux tracks, under a vss
                          metal5 shield; the 10 x 6.4 um mux boost capacitor
                          and the mux charge trim over them
R0           32.8 to 41.2 mux bootstrap, mux switch, trim PMOS, PMOS dummy, NMOS
                          dummy, PMOS switch, NMOS switch, then the rail-side
                          devices of the three bootstraps
C1, R1, C2   41.2 to 61.9 dummy, switch and window bootstraps, each above the
                          device it drives; their capacitors over R1 and C2,
                          the 17 um switch capacitor from C1 into R2
R2           61.9 to 65.7 phase cells of both branches and the mux select, the
                          select inverter on the axis
============ ============ ====================================================

Each dummy sits beside its switch. The switch and dummy PMOS wells, and those of
the trim and the pass PMOS, are on ``vdd``; each bootstrap PMOS pair has its own
well on its boost node. The rail reaches the switches only on the outer side of
C0, from the bus and a riser under the vss bottom plates 56 um from the axis;
the hold track and its hookup lie nearer the axis.

============================ ================
Figure                       Value
============================ ================
size                         179.8 x 66.2 um
area                         11,900 um2
devices (LVS)                224, 9 ports
wiring (pex)                 713.5 fF
============================ ================

The sampling switches, the mux switches and the dummy's rail device keep their
S/D on metal1 alone (no metal2 strips side by side).

Rail to hold capacitance
------------------------

From ``signoff extract signoff/core.toml sample_hold`` (Magic, capacitance only),
the capacitors between ``rail`` and each hold node:

============== =========== ===========
Net pair       hold_a (fF) hold_b (fF)
============== =========== ===========
rail           1.41        1.41
buf_in         0.50        0.50
other hold     0           0
============== =========== ===========

About 0.8 fF of the 1.41 fF is the NMOS switch's own drain and source metal1.

Hold step
---------

``bench/hold_step.sp``: branch A samples 0.65 V and holds while the rail rises to
1.0 V through 0.5 ohm into 10 nF with a 1 ns edge and branch B tracks; then the
roles change. The comparator's capture pair (in reset) loads the hold nodes and
90 fF stands for the buffer input on ``buf_in``. ``step_mv`` is the larger held
value change, 1 ns before the edge to 29 ns after.

Extracted ``sample_hold``, comparator from its schematic (the bench deck of
``signoff sim signoff/core.toml hold_step`` with the comparator's schematic in
place of its extraction):

=========== ============ ============ ============ =========
Corner      A holds (mV) B holds (mV) step_mv      Limit
=========== ============ ============ ============ =========
tt          0.226        0.227        0.227        0.25
ss_cold     0.207        0.201        0.207        0.25
ff_hot      0.244        0.248        0.248        0.25
=========== ============ ============ ============ =========

Of the 0.248 mV at ff_hot, 0.162 mV come through the 1.41 fF from the rail,
0.057 mV from the tracking hold node through ``buf_in`` (0.50 fF), and about
0.03 mV through the dummy gate, whose floating plate follows the rail by 14 mV.
On the schematic the same bench gives 0.017 mV at tt.

Both blocks extracted (``signoff sim signoff/core.toml hold_step --corner
tt,ss_cold,ff_hot``), the row was first missed at 0.595, 0.544 and 0.654 mV: the
drawn comparator's input tracks ran side by side and held 3.4 fF between
``hold_a`` and ``hold_b``, so the tracking node moved the holder by 0.39 mV more.
With ``vss`` tracks between the comparator's hold inputs (0.13 fF left) the same
command gives 0.241, 0.219 and 0.263 mV: ff_hot is still over 0.25 mV, and the row
stands in ``signoff/pending``.

Pedestal, tracking and mux step
-------------------------------

``bench/pedestal.sp`` (``signoff sim signoff/horde.toml pedestal --at
vin=0.65,0.955``), both blocks extracted, against the schematics of both:

======== ======== ================ ================ ============ ================
Corner   vin (V)  pedestal (mV)    settle (ns)      mux step     schematic
                                                    (mV)         ped / settle /
                                                                 step
======== ======== ================ ================ ============ ================
tt       0.65     +0.112           4.37             +0.048       -0.051 / 4.42 /
                                                                 -0.053
tt       0.955    -0.122           4.36             +0.205       -0.134 / 4.33 /
                                                                 +0.037
ss_cold  0.65     -0.055           5.77             +0.105       -0.053 / 5.86 /
                                                                 +0.054
ss_cold  0.955    -0.094           5.98             +0.363       -0.122 / 5.64 /
                                                                 +0.147
ff_hot   0.65     +0.119           3.75             +0.196       -0.051 / 3.78 /
                                                                 -0.143
ff_hot   0.955    -0.162           3.75             -0.319       -0.146 / 3.73 /
                                                                 -0.126
======== ======== ================ ================ ============ ================

The schematic column is the block before the bootstrap resizing. The plan
allows 0.5 mV of pedestal and 6.5 ns of tracking at ss_cold. The mux step of
hold_a in this bench includes about +0.3 mV from ``buf_in``, which still holds
hold_b's value when hold_a, 9 mV lower after its release, becomes the holder
again. The bootstrap sizes are in the netlist, and the cause of each in the
note on bootstrap wiring.

Holder swap in the hold bench
-----------------------------

``bench/hold.sp`` at tt, 85 C, ``vheld`` 0.65 V, both blocks extracted
(``signoff sim signoff/horde.toml hold --corner tt --at vheld=0.65 --at
temp=85``): ``drift_mv`` 0.055 mV, ``swap_mv`` +6.36 mV. The schematics of the
block before the bootstrap resizing give 0.115 and +0.61 mV (the same command
with ``--schematic``), and +2.66 mV was recorded for its drawn block.

``swap_mv`` is read 2 ns after ``sel_a`` moves. By then the trim's charge has
reached the new holder but the mux bootstrap is still drawing its charge
through ``buf_in`` (``buf_in`` 87 mV below it 1.5 ns after the swap): the holder peaks 8 mV high
and settles 2.5 ns after the swap, +1.9 mV above its value before the
comparator clock. About 1.2 mV of that is ``buf_in`` (101 fF) sharing its
37 mV over the old holder with the new one. In a scratch run with 0.45 um
``mbottom`` devices the mux bootstraps 1 ns sooner: +4.2 mV at 2 ns, +1.5 mV
settled.

Diffusion areas in the extraction
---------------------------------

Magic's netlist gives the PMOS dummy's second terminal on the hold node all of
the node's remaining diffusion area (as = 5.73p, ps = 46.5u), and as = 0 to the
second terminals of the NMOS dummy and the trim PMOS, whose S and D are both on
the hold node. This is how the extraction lumps a node's area, not the drawing:
each generated device has its own diffusion inside its own guard ring, nothing
is shared, and the hold node's drawn p+ is 3.4 um2 in all. Setting the PMOS
dummy back to its own 0.17p moves ``hold_step`` at ff_hot by 0.0004 mV.

Layout fault
------------

``tests/faults/hold_wire_rail.patch`` adds a 10 um ``hold_a`` strap on metal3,
9.3 um of it at minimum spacing beside the rail track. DRC and LVS still pass;
the rail to ``hold_a`` capacitance becomes 3.56 fF.

=========== ================ ================
Corner      clean (mV)       with fault (mV)
=========== ================ ================
tt          0.219            0.453
ss_cold     0.189            0.396
ff_hot      0.239            0.494
=========== ================ ================

The fault check runs the ``hold_step`` row alone on the patched copy and found it
failed at all three corners. These figures are of the block before the
bootstrap resizing, with the comparator from its schematic. With the present
core the clean row is itself missed at ff_hot, so signoff does not judge the
fault (``core:faults:hold_wire_rail`` in ``signoff/pending``).
