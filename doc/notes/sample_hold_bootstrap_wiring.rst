Bootstrap wiring on the drawn sample_hold
=========================================

The first drawn ``sample_hold`` (694 fF of wiring) gave, on the pedestal bench at
tt, -0.47 and -2.54 mV of pedestal at 0.65 and 0.955 V, a mux step of -3.5 and
-3.0 mV, and tracking settled in 6.4 ns at 0.65 V and not at all within the
sample at 0.955 V. The schematic gives -0.05 and -0.13 mV, -0.05 and +0.04 mV,
and 4.4 and 4.3 ns. Each bootstrap net carries 7 to 20 fF of wiring that its
sizes did not allow for.

Window bootstrap
----------------

The dummy's bottom plate reaches the rail only while ``window`` is high, about
0.45 ns. ``fgate`` and ``ftop`` carry 16 fF of wiring against a 4.4 um plate
(about 30 fF), so ``fgate`` rose to only 1.0 V by the end of the window at 0.955
V, the 0.5 um rail device left ``dbottom`` (18 fF of wiring) at 0.30 V, and the
dummy gate stayed 0.35 V above the rail against 1.0 V on the schematic. The
dummy then cancels a third of the switch's charge. The window capacitor is now
8 um, its pass PMOS and rail device 1 um, and the dummy's rail device 1.5 um:
``dbottom`` reaches the rail within the window and the dummy gate sits 0.93 to
0.97 V above it.

Mux bootstrap
-------------

``mgate``, ``mtop`` and ``mbottom`` carry 10, 7 and 9 fF against a 4.4 um plate,
so the mux gate rose to only 0.5 to 0.6 of ``vdd`` above ``buf_in``. The mux
switch then lagged ``buf_in`` behind the tracking holder, and the tail of that
charge held the tracking node off the rail by 0.3 mV at 9.9 ns. At a swap the
same wiring is charged from ``buf_in``: the new holder loses 5 to 6.5 mV, not
1.5 mV, and the trims fitted on the schematic return only a quarter of it.

The mux plate is now 10 x 6.4 um (wide and low, to stay over C0), the mux switch
1 um, and the trims are refitted on the extracted block: a 2.66 um square
``cap_cmim`` and a 4/0.5 um PMOS. The PMOS part sets the slope over the input
range (0.5 mV a um of width at 0.65 V, 1.0 mV at 0.955 V), the capacitor the
offset (0.58 mV a um2). ``buf_in`` still dips by up to 190 mV for about 3 ns at
a swap at 0.955 V, against 45 mV on the schematic.

Switch bootstrap
----------------

``gate`` and ``top`` carry 23 fF, and at ss_cold and 0.955 V tracking took
7.5 ns against the 6.5 ns of the slot. The boost capacitor is now 17 um; the
gate sits 0.89 of ``vdd`` above the rail at tt.

Coupling into the holder
------------------------

The wider mux switch and dummy rail device lengthened the S/D strips that run
side by side: ``buf_in`` to hold went from 0.42 to 0.57 fF, rail to ``dbottom``
from 1.29 to 1.59 fF, and ``hold_step`` at ff_hot (comparator schematic) from
0.239 to 0.260 mV. Both devices now keep their S/D on metal1 like the sampling
switches: 0.50 fF, 1.42 fF and 0.248 mV.

Attempts
--------

Pedestal bench at tt unless named, extracted ``sample_hold``; scratch runs
change device sizes in the extracted netlist, the others are drawn. Figures
are pedestal, settle and mux step at 0.65 / 0.955 V.

============================================ ================= ============= ===============
Change                                       pedestal (mV)     settle (ns)   mux step (mV)
============================================ ================= ============= ===============
first drawn block                            -0.47 / -2.54     6.38 / none   -3.47 / -3.00
scratch: cf 8, cd 10                         -0.13 / -2.22     6.37 / none   -3.47 / -2.99
scratch: and cm 8, mux 0.6 um                -0.42 at 0.955    5.17 at 0.955 -6.50 at 0.955
scratch: and window devices 1, 1, 1.5 um     +0.21 / +0.07     5.09 / 5.17   -5.06 / -6.56
scratch: and cb 15, mux 0.5 um, trims fitted +0.16 / -0.07     4.74 / 4.86   +0.02 / -0.26
drawn: cb 15, cm 10 x 6.4, trim 2.7 / 3.75   +0.15 / -0.08     4.77 / 4.91   +0.03 / -0.17
same at ss_cold                              -0.04 / -0.07     6.41 / 7.55   +0.20 / +0.36
drawn: cb 17, mux 1 um                       +0.11 / -0.12     4.37 / 4.36   +0.04 / -0.24
same at ff_hot                               +0.12 / -0.16     3.75 / 3.75   +0.15 / -0.51
drawn: trim 2.66 / 4 um (final)              +0.11 / -0.12     4.37 / 4.36   +0.05 / +0.20
============================================ ================= ============= ===============

In the scratch runs a larger mux plate without the window fix left the
pedestal at 0.955 V set by the dummy; a 12 um wide mux plate and stronger
``mbottom`` devices (0.3 um) did not shorten tracking at ss_cold, a 17 um
switch plate did.

Not yet recovered: the hold bench's ``swap_mv`` (tt, 85 C, 0.65 V) is +6.36 mV
2 ns after the swap, against +0.61 mV on the schematic. The trim returns the
charge at once, the mux bootstrap takes it from ``buf_in`` over about 2.5 ns
through its 0.15 um ``mbottom`` devices; see the layout reference, section
Holder swap in the hold bench.
