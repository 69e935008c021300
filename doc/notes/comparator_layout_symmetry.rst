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

Fix, in steps, each checked with the decision bench on the extraction:

- ``int_p`` and ``int_n`` share one level, mirror images about the axis, with a
  ``vdd`` track between them and the clock.
- Every pair and latch track runs symmetric about the axis, and every supply
  track the full width.
- Tracks are 0.9 um apart instead of 0.6 um. The two outer strips of each
  series switch are joined in Metal2 under the device and go down from one of
  them, away from the other pair's switch: side by side, the down stubs of
  ``drain_ap`` and ``drain_bp`` ran 1.8 um longer together than those of their
  mirror images and coupled 1.1 fF more.
- ``lat_p`` and ``lat_n`` lie on two levels, so the stubs of the upper one were
  longer; every stub of either now spans both levels. The sense inverters and
  the SR latch's two gates are mirrored about the axis, their outputs rise in
  Metal4 at mirrored places, and ``set`` and ``clear`` run over the same length
  between two ``vss`` tracks.
- The pair sources lie below all four drains, each drain between two ``vss``
  tracks. With a source between its two drains, the source stubs crossed the
  lower drain's track eight times and the other's never, and ``drain_ap``
  coupled 0.4 fF more to ``src_a`` than ``drain_an`` did; the capture pair then
  decided +1 mV 0.2 ns faster than -1 mV. The source resets sit outermost,
  away from the drain stubs.

Result (decision bench, extracted): the capture pair decides both signs
within 0.02 ns of each other at every corner, and its offset without mismatch
is -0.01 mV (offset bench, tt, both common modes). The SAR pair is left with
+0.55 to +0.66 mV: ``drain_bp`` still couples 0.35 fF more to ``drain_ap`` than
``drain_bn`` to ``drain_an``, and at ss, -40 C, vcm 1.0 it decides +1 mV in
2.68 ns and -1 mV in 2.48 ns.
