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
