sample_hold layout
==================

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
                          metal5 shield; the mux boost capacitor over them
R0           32.8 to 41.2 mux bootstrap, mux switch, trim PMOS, PMOS dummy, NMOS
                          dummy, PMOS switch, NMOS switch, then the rail-side
                          devices of the three bootstraps
C1, R1, C2   41.2 to 61.9 dummy, switch and window bootstraps, each above the
                          device it drives; their capacitors over R1 and C2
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
============================ ================

Rail to hold capacitance
------------------------

From ``signoff extract signoff/core.toml sample_hold`` (Magic, capacitance only),
the capacitors between ``rail`` and each hold node:

============== =========== ===========
Net pair       hold_a (fF) hold_b (fF)
============== =========== ===========
rail           1.41        1.41
buf_in         0.42        0.42
other hold     0           0
============== =========== ===========

About 0.8 fF of the 1.41 fF is the NMOS switch's own drain and source metal1.

Hold step
---------

``bench/hold_step.sp``: branch A samples 0.65 V and holds while the rail rises to
1.0 V through 0.5 ohm into 10 nF with a 1 ns edge and branch B tracks; then the
roles change. The comparator's capture pair (in reset) loads the hold nodes and
90 fF stands for the buffer input on ``buf_in``. ``step_mv`` is the larger held
value change, 1 ns before the edge to 29 ns after. Extracted ``sample_hold``,
comparator from its schematic:

=========== ============ ============ ============ =========
Corner      A holds (mV) B holds (mV) step_mv      Limit
=========== ============ ============ ============ =========
tt          0.219        0.218        0.219        0.25
ss_cold     0.181        0.189        0.189        0.25
ff_hot      0.235        0.239        0.239        0.25
=========== ============ ============ ============ =========

On the schematic the same bench gives 0.017 mV at tt.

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

The fault check runs the ``hold_step`` row alone on the patched copy and finds it
failed at all three corners.
