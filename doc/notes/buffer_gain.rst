Buffer gain below 66 dB
=======================

With L of 0.5 um in the mirror and output devices and 1 um in the sink, the
loop gain was 56 to 62 dB (open-loop bench, lumped load, every corner). The
kit's devices have a low output resistance: a 1/2 um NMOS at 1.5 uA shows an
Early voltage of about 3.5 V. At the top of the range the output PMOS is the
worst contributor, with only 0.185 V across it at ss_cold.

The sink and tail moved to 1/8 um fingers, the input pair to L of 8 um, and
the output PMOS to 150 fingers of 5/1 um, so that it runs in weak inversion at
the top of the range. The least gain is now 66.9 dB, at ff_hot and 0.955 V
(buffer_loop).
