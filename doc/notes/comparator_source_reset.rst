Common source of the input pairs
================================

With the tail off, the common source of an input pair floated. It started at
0.69 V from the operating point, sat near 0.49 V once the comparator was
clocked, and drifted back up when the pair went idle. The gate charge followed
it, so the first evaluation moved both floating hold nodes by -0.6 mV, and a
mode change would have moved them back by the same amount (scratch transient
of the offset deck with floating inputs, tt, vcm 0.65).

Each pair's common source is now pulled to ``vdd`` by a 0.5/0.13 um PMOS during
reset. An idle pair then rests exactly as a connected pair rests in reset, so
neither clocking nor a mode change moves charge onto its gates. The floating
inputs moved 2.5 uV over ten decisions at vcm 0.65 and -11 uV at vcm 1.0 (offset,
tt, kick_residue_uv). The remaining drift at 1.0 V is steady, about
-0.12 mV/us on both inputs alike, and is taken to be gate current of the
evaluating pair.
