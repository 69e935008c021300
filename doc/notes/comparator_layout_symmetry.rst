Comparator layout: one-sided decisions at 1 mV
==============================================

The first drawn comparator decided low for every 1 mV input, both signs, in
both modes (decision bench, tt, vcm 0.65, extracted). At 20 mV it followed the
input, so its systematic offset was beyond 1 mV.

The extraction showed why. The latch source tracks ``int_p`` and ``int_n`` lay
on two levels of one channel, and only ``int_p`` was beside the clock track:
2.75 fF from ``int_p`` to ``cmp_clk`` against 1.26 fF from ``int_n``. The clock
edge kicked one side of the latch. The pair drain tracks had different
neighbours and ran different lengths beside them, 13.2 fF on ``drain_ap``
against 12.1 fF on ``drain_an``.

Fix:

- ``int_p`` and ``int_n`` share one level, mirror images about the axis, with a
  ``vdd`` track between them and the clock.
- Each pair's two drain tracks lie on either side of their own source track,
  each between that source and a ``vss`` track.
- Every pair and latch track runs symmetric about the axis, and every supply
  track the full width, so both sides see the same neighbours along the same
  length. ``lat_p`` and ``lat_n`` lie between two ``vss`` tracks.

Both sides then differ by 0.1 fF on ``int``, 0.25 fF on ``lat`` and 0.7 to
0.8 fF on the pair drains, and the decision follows a 1 mV input of either
sign at every corner. What is left of the asymmetry still shows: at ss,
-40 C, vcm 1.0 the capture pair decides -1 mV in 2.78 ns and +1 mV in 2.48 ns.
