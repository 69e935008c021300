Sample and hold design
======================

Each branch samples the rail with a 5.5/0.13 um NMOS whose gate sits at the
rail plus about 0.9 ``vdd`` while ``track_x`` is high, in parallel with a
1/0.5 um PMOS. The hold node carries three 25.8 um square ``cap_cmim``
(3 pF). A 2.75 um NMOS dummy and a 0.5/0.5 um PMOS dummy, source and drain on
the hold node, take back the channel charge. Switch and dummy wells are on
``vdd``. All phases of a branch come from its own ``track_x`` through kit cells
in the block, so both branches have the same aperture.

Bootstraps
----------

=============== ============ ===================================================
Bootstrap       Capacitor    Drives
=============== ============ ===================================================
switch          17 um square switch gate, rail plus vdd while tracking
dummy           10 um        dummy gate, sampled rail plus vdd while holding
window          8 um         dummy bottom-plate switch, for one delay cell
mux side        10 x 6.4 um  mux switch gate, ``buf_in`` plus vdd while selected
=============== ============ ===================================================

The sizes allow for the wiring of the drawn block (note on bootstrap wiring).

Every bootstrap has the classic form: the capacitor charges to ``vdd`` while
its load is off, a PMOS whose well is the top plate passes the top plate to the
gate, and the bottom plate then meets the reference node through an NMOS. Gate
pull-downs are cascoded by an NMOS with its gate on ``vdd``. The static gate
voltages of every device stay within ``vdd``.

The dummy bootstrap turns on after the switch has opened. Its bottom plate meets
the rail only while the window bootstrap is high (one ``dlygate4sd3`` after the
hold starts), then floats, so the dummy's gate-to-channel voltage equals the
switch's and later rail movement does not reach the hold node. Its reset devices
have their sources on phase lines that are high while it floats, which keeps
the floating plate's hot leakage low.

The mux connects ``buf_in`` to the holder through a 1/0.13 um bootstrapped
NMOS per side, driven without overlap from ``sel_a``. The charge that a swap
takes from ``buf_in`` is returned on the new holder by a trim on ``on_x``.

Results
-------

Schematic, pedestal bench, run with ``signoff sim``. Pedestal is the held value
minus the rail, the worse branch. Mux step is the larger hold-node jump of the
two ``sel_a`` changes with both nodes at the same level.

======== ====== ============= =========== =============
Corner   vin    pedestal (mV) settle (ns) mux step (mV)
======== ====== ============= =========== =============
tt       0.65   -0.05         4.49        -0.05
tt       0.955  -0.13         4.42        +0.04
ss_cold  0.65   -0.05         5.94        +0.06
ss_cold  0.955  -0.12         5.75        +0.15
ff_hot   0.65   -0.05         3.85        -0.14
ff_hot   0.955  -0.15         3.81        -0.13
======== ====== ============= =========== =============

Schematic, hold bench at 85 C, with the comparator, capture timing, bias and
buffer on their real ports. The holder is read over 2 us of hold with
the comparator clocked in SAR mode. The swap figure is the new holder's movement
from the comparator clock after its sample to 2 ns after ``sel_a`` moves, at a
droop of 35 mV a slot (0.65 V) or 4.5 mV a slot (0.955 V).

======== ====== ============= ============
Corner   vheld  drift (mV)    swap (mV)
======== ====== ============= ============
tt       0.65   1.02          +0.83
tt       0.955  0.08          -0.23
ff_hot   0.65   0.82          +0.77
ff_hot   0.955  0.34          -0.63
======== ====== ============= ============

At 0.65 V most of the drift is charge that the buffer input takes while the
buffer slews after the droop, described in its own note.

Scratch transients of the block alone, outside the benches:

============================================== ========================
Figure                                         Value
============================================== ========================
aperture, ``track_x`` at half swing to gate    53, 67, 89 ps (ff, tt, ss)
at the held value plus 0.45 V
mux time constant into 90 fF, ss_cold, 0.65 V  0.87 ns
hold movement, 0.65 V held, rail at 1.10 V,    -0.09 mV (tt), -0.29 mV (ff)
85 C, 2 us, block alone
same at 125 C                                  -0.11 mV (tt), -1.06 mV (ff)
supply current, one branch cycling every 10 ns  28 uA (tt)
(3.5 ns hold), ``sel_a`` still
============================================== ========================

Limits
------

Edges drive the bottom plates and pass-gate controls of the bootstraps up to
0.39 V below ``vss`` for under 50 ps. Gate-source voltages then reach 1.61 V on
the mux pass-gate control devices and 1.45 V in the branches for that time at
ff_hot (1.26 V), in a transient that cycles both branches and the mux.

The selected mux side comes up from the operating point with its gate near
``vdd`` and is boosted only after the first change of ``sel_a``. A branch that tracks for microseconds at 85 C loses part of its
boost through leakage and tracks through a weaker switch until its next hold.

The dummy finishes 0.32 ns (tt) to 0.44 ns (ss_cold) after ``track_x`` falls,
about when the comparator clock rises at ss_cold, so the comparator's first
integration can see part of the uncancelled charge (up to 1.9 mV) there.
