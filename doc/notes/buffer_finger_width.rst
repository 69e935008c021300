Mirror ratio lost with unequal finger widths
============================================

The output sink was first drawn as ten fingers of 25/1 um against a bias diode
of 5/1 um. It carried 280 uA instead of 100 uA at tt, because the kit's NMOS
threshold falls with finger width and the devices ran in weak inversion. The
kit's PMOS shows the opposite trend above about 16 um in one finger. At 1.3 uA
and ss_cold a single 40 um finger needed 0.57 V of source-gate voltage, against
0.43 V for 16 um.

Every mirror now uses fingers equal to its reference device (1/8 um NMOS bias
fingers, 5 um PMOS fingers), and ratios are set by finger count only.
