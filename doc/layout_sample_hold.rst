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
wiring (pex)                 711.8 fF
============================ ================

The sampling switches, the mux switches and the dummy's rail device keep their
S/D on metal1 alone (no metal2 strips side by side). The NMOS switch and the
dummy's rail device have their S/D contacts 0.39 um from the gate, not the
generator's 0.19 um, so that their drain and source metal1 sit 0.65 um apart
and their stubs 0.71 um.

Rail to hold capacitance
------------------------

From ``signoff extract signoff/core.toml sample_hold`` (Magic, capacitance only),
the capacitors between ``rail`` and each hold node:

============== =========== ===========
Net pair       hold_a (fF) hold_b (fF)
============== =========== ===========
rail           0.74        0.74
buf_in         0.50        0.50
other hold     0           0
============== =========== ===========

The rail holds 1.13 fF to each dummy's floating bottom plate ``dbottom``, and
``dbottom`` 0.42 fF to its hold node; the dummy's cancellation is fitted with
the latter, so the ``dbottom`` track keeps its place beside the rail track
(see the note on layout couplings). By the sidewall coefficients of the
extraction, about 0.26 fF of the 0.74 fF is the NMOS switch's drain and source
metal1, 0.15 fF its stubs and 0.17 fF the PMOS switch's.

Hold step
---------

``bench/hold_step.sp``: branch A samples 0.65 V and holds while the rail rises to
1.0 V through 0.5 ohm into 10 nF with a 1 ns edge and branch B tracks; then the
roles change. The comparator's capture pair (in reset) loads the hold nodes and
90 fF stands for the buffer input on ``buf_in``. ``step_mv`` is the larger held
value change, 1 ns before the edge to 29 ns after.

Both blocks extracted (``signoff sim signoff/core.toml hold_step --corner
CORNER -j 1``):

=========== ============ ============ ============ =========
Corner      A holds (mV) B holds (mV) step_mv      Limit
=========== ============ ============ ============ =========
tt          0.163        0.164        0.164        0.25
ss_cold     0.149        0.143        0.149        0.25
ff_hot      0.174        0.178        0.178        0.25
=========== ============ ============ ============ =========

Of the 0.178 mV at ff_hot, about 0.088 mV come through the 0.74 fF from the
rail (the same deck with those capacitors taken out of the extracted netlist
gives 0.086 and 0.090 mV); the rest is the tracking hold node through
``buf_in`` and the dummy gate. On the schematic the same bench gives 0.017 mV
at tt.

The row was first missed at 0.595, 0.544 and 0.654 mV: the drawn comparator's
input tracks held 3.4 fF between ``hold_a`` and ``hold_b``. With ``vss`` tracks
between them (0.13 fF left) it read 0.241, 0.219 and 0.263 mV, with 1.41 fF from
the rail to each hold node; the switch's S/D spacing above brought that to
0.74 fF (note on layout couplings).

Pedestal, tracking and mux step
-------------------------------

``bench/pedestal.sp`` (``signoff sim signoff/horde.toml pedestal --samples 0
--at vin=0.65,0.955``), both blocks extracted; "before" is the drawing with the
switch's S/D 0.25 um apart, the same deck with its extracted netlist in place:

======== ======== ============ ============ ============ ===================
Corner   vin (V)  pedestal     settle (ns)  mux step     before:
                  (mV)                      (mV)         ped / settle / step
======== ======== ============ ============ ============ ===================
tt       0.65     +0.120       4.33         +0.064       +0.112 / 4.33 /
                                                         +0.064
tt       0.955    -0.112       4.32         +0.210       -0.122 / 4.32 /
                                                         +0.211
ss_cold  0.65     -0.047       5.75         +0.118       -0.054 / 5.75 /
                                                         +0.115
ss_cold  0.955    -0.081       5.96         +0.366       -0.091 / 5.96 /
                                                         +0.367
ff_hot   0.65     +0.127       3.71         +0.211       +0.119 / 3.71 /
                                                         +0.211
ff_hot   0.955    -0.152       3.70         -0.319       -0.162 / 3.70 /
                                                         -0.319
======== ======== ============ ============ ============ ===================

The schematics of both blocks, before the bootstrap resizing, gave -0.051 /
4.42 / -0.053 and -0.134 / 4.33 / +0.037 at tt, -0.053 / 5.86 / +0.054 and
-0.122 / 5.64 / +0.147 at ss_cold, -0.051 / 3.78 / -0.143 and -0.146 / 3.73 /
-0.126 at ff_hot. The plan allows 0.5 mV of pedestal and 6.5 ns of tracking
at ss_cold. The mux step of hold_a in this bench includes about +0.3 mV from ``buf_in``, which still holds
hold_b's value when hold_a, 9 mV lower after its release, becomes the holder
again. The bootstrap sizes are in the netlist, and the cause of each in the
note on bootstrap wiring.

Holder swap in the hold bench
-----------------------------

``bench/hold.sp`` at tt, 85 C, ``vheld`` 0.65 V, both blocks extracted
(``signoff sim signoff/horde.toml hold --corner tt --at vheld=0.65 --at
temp=85``): ``drift_mv`` 0.055 mV, ``swap_mv`` +6.36 mV. The schematics of the
block before the bootstrap resizing give 0.115 and +0.61 mV (the same command
with ``--schematic``), and +2.66 mV was recorded for its drawn block. These
figures are of the drawing before the switch's wider S/D spacing; the hold
bench has not been rerun on it.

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
the rail to ``hold_a`` capacitance becomes 2.89 fF (0.74 fF clean).

=========== ================ ================
Corner      clean (mV)       with fault (mV)
=========== ================ ================
tt          0.164            0.396
ss_cold     0.149            0.362
ff_hot      0.178            0.431
=========== ================ ================

``signoff run signoff/core.toml --only faults`` runs the ``hold_step`` row on
the patched copy and finds it failed at all three corners (step_a; step_b, on
the clean ``hold_b``, stays at the clean figures).
