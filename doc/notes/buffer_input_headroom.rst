Buffer input pair out of saturation at 0.955 V
==============================================

The first cut used a weak-inversion input pair of 30/0.5 um at about 2 uA a
side. The kit's long-channel threshold is far lower than expected, so the pair
needed only 0.27 V of gate-source voltage at ss_cold. At 0.955 V the tail then
sat at 0.63 V, while the mirror held the stage-one output at 0.66 V, which left
the input devices 0.03 V of drain-source voltage. The loop gain fell to 37 dB
and the follower error reached -1.8 mV (open-loop bench with a lumped 2.2 pF
load, ss_cold and tt).

The pair is now four narrow fingers of 1/8 um on each side, in moderate
inversion. Their gate-source voltage of about 0.45 V at ss_cold keeps the tail
above 0.24 V at 0.65 V and the pair above 0.19 V of drain-source voltage at
0.955 V (buffer_dc, ss_cold). The binding limit of the range is its top, not
its bottom.
