Layout couplings into the hold node
===================================

The first drawn ``sample_hold`` matched its schematic but put 2.6 fF between
``rail`` and each hold node against the plan's 2 fF. The generated 5.5 um switch
carries its drain and source on metal1 and metal2 strips 0.31 um apart, which
alone gave 1.58 fF, and the rail bus below the hold capacitors faced the edge
of their top plates. The switches now keep their S/D on metal1 (0.79 fF for the
NMOS), the PMOS switch likewise, and the rail bus runs under the vss bottom
plates and rises beside them: 1.41 fF.

The ``hold_step`` bench then read 0.33 mV at tt against 0.25 mV, with both
branches alike. Dropping the extracted capacitors of the tracking branch brought
it to 0.19 mV: 1.25 fF lay between ``buf_in`` and the other branch's hold node.
The mux switch sat at the top of its row, so its D and S stubs ran 7.6 um side by
side down to the channel, and ``buf_in`` is part of the holder's node. Every
device now sits at the foot of its row, its ring reaching the vss rail through a
metal1 block: ``buf_in`` to hold 0.42 fF, and ``hold_step`` 0.22 mV at tt.

The kit's generator with a guard ring breaks pSD.i, pSD.j, M1.b and M2.b on the
narrow devices. ``diff_gate_space 0.16`` and ``gate_to_polycont 0.35`` move the
ring and the gate contact clear, and the short S/D metal1 of the narrow devices
is lengthened to the minimum area.

With both blocks extracted the ``hold_step`` row read 0.241, 0.219 and
0.263 mV at tt, ss_cold and ff_hot, over 0.25 mV at ff_hot. Of the 0.259 mV
of step_a at ff_hot, about 0.17 mV came through the 1.41 fF from the rail and
0.025 mV through the dummy gate, whose floating bottom plate ``dbottom`` held
1.42 fF to the rail and followed it by 14 mV. By place on the layout, from the
sidewall coefficients of the kit's Magic extraction:

- 0.8 fF: the NMOS switch's drain and source metal1, 5.4 um side by side 0.25 um
  apart, with the generator's contacts 0.19 um from the gate.
- 0.37 fF: its metal2 stubs, 2.5 um side by side 0.31 um apart from the device
  down to the rail track.
- 0.17 fF: the PMOS switch's strips and stubs, 0.62 and 0.68 um apart.
- Rail to ``dbottom``: the dummy's rail device, alike to the switch, and 7.1 um
  of the ``dbottom`` track one pitch below the rail track in C0 (0.76 fF).

The NMOS switch and the dummy's rail device now have their S/D contacts 0.39 um
from the gate (the generator's ``gate_to_diffcont``), so that their metal1
strips sit 0.65 um apart and their stubs 0.71 um. Each S/D diffusion is 0.2 um
longer: 1.1 um2 more on each hold node, and 0.2 um more silicided diffusion in
series across the 5.5 um width, which the capacitance-only extraction does not
see and which is small beside the channel.

Moving the ``dbottom`` track away from the rail cut the rail to ``dbottom``
coupling further but shifted the pedestal. The lower track runs beside the
hold track, and ``dbottom`` is pulled from the rail towards ``dummy_source``
when the dummy turns on, a swing of the order of the rail: 0.13 fF more from
``dbottom`` to hold on 3 pF is about 0.03 mV, and the dummy and trims were sized
with 0.42 fF there. Three tracks below the rail (0.55 fF) the pedestal at tt
moved by +0.03 and +0.05 mV; a vss track
between the hold and ``dbottom`` tracks (0.28 fF, and 0.5 fF more from
``dbottom`` to vss) moved it by -0.21 and -0.03 mV. The track stays where it
was.

Attempts
--------

Both blocks extracted; ``hold_step`` from ``signoff sim signoff/core.toml
hold_step``, the pedestal at tt from ``signoff sim signoff/horde.toml pedestal
--samples 0 --at vin=0.65,0.955`` (the first, third and fourth rows: the deck
of that run with the drawing's extracted netlist in place); couplings from
``signoff extract signoff/core.toml sample_hold``.

========================================= ========= ========= ========== ==========
Change                                    rail-hold rail-     hold_step  pedestal
                                          (fF)      dbottom   ff_hot     tt (mV)
                                                    (fF)      (mV)
========================================= ========= ========= ========== ==========
as drawn before                           1.41      1.42      0.263      +0.11 /
                                                                         -0.12
S/D 0.65 um apart on the switch and the   0.74      0.51      0.168      +0.14 /
dummy's rail device; ``dbottom`` three                                   -0.08
tracks below the rail
same, ``dbottom`` two tracks below        0.74      0.61      not run    +0.13 /
                                                                         -0.10
same, and a vss track between the hold    0.74      0.51      not run    -0.10 /
and ``dbottom`` tracks                                                   -0.15
S/D 0.65 um apart, ``dbottom`` track as   0.74      1.13      0.178      +0.12 /
before (final)                                                           -0.11
========================================= ========= ========= ========== ==========
