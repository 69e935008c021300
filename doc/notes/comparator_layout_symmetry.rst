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
is -0.01 mV (offset bench, tt, both common modes). The SAR pair was left with
+0.60 and +0.74 mV, and at ss, -40 C, vcm 1.0 it decided +1 mV in 2.35 ns and
-1 mV in 2.15 ns.

SAR pair: load of the drains
----------------------------

Cause. Scratch runs of the offset bench (tt, vcm 1.0, SAR pair) on the
extracted netlist, with one coupling of ``drain_bp`` set equal to its mirror
image's, moved the offset by about the same amount per fF whatever the other
node: 1.2 mV/fF for ``drain_ap``, 1.4 for ``drain_an``, 1.4 for ``src_a`` and
1.6 for ``vss``; ``src_b``, the deciding pair's own source, and ``vdd`` moved
it by nothing. Setting every coupling equal to its mirror image's left
+0.01 mV. So what counts is each drain's whole wiring load, less its own
pair's source and partner drain, against its mirror image's, not only the
coupling to the idle pair. The drawn block had 0.51 fF more on ``drain_bp``
than on ``drain_bn`` and 0.02 fF less on ``drain_ap`` than on ``drain_an``:

- the down stubs of ``drain_bp``'s switches and reset ran beside those of
  ``drain_ap`` down to the ``drain_bp`` track, those of ``drain_bn`` beside
  ``drain_an``'s only down to the higher ``drain_bn`` track: 1.77 against
  1.42 fF;
- in the pair row ``in_an`` stands beside ``in_bp`` and ``in_ap`` beside the
  tap, so ``drain_bp`` sees ``drain_an`` and ``src_a`` 0.24 fF more than
  ``drain_bn`` sees ``drain_ap`` and ``src_a``;
- in the capture mode the same two causes and the drains' ``vss`` wiring
  cancelled, by chance.

Fix: every stub of a drain spans both levels of its pair where that evens
out the load (``layout/comparator.tcl``, arrays ``reach``, ``below`` and
``below_rst``): the SAR pair's switch stubs and all four drains' reset stubs
go down to the lower track of their pair, and the capture pair's stubs from
the pair row go up to the higher one. ``drain_bp`` and ``drain_bn`` now couple
1.77 fF each to their capture neighbours. The pair row's 0.24 fF is not
removed: no one-row common centroid gives ``in_bp`` and ``in_bn`` the same
neighbours (attempt B). It is balanced by the drains' ``vss`` wiring,
0.24 fF more on ``drain_bn``, 0.15 fF of it from its longer stubs; in the
capture mode ``drain_ap`` has 0.27 fF more ``vss`` wiring against 0.36 fF
less coupling to the idle pair.

Attempts, extraction of the drawn block (``signoff extract``). Load
difference: wiring of ``drain_bp`` less ``drain_bn`` (SAR) and of
``drain_ap`` less ``drain_an`` (capture), each without its pair's source and
partner drain; idle: coupling to the idle pair's drains and source alone.
Offset: offset bench, tt, ``--samples 0``, vcm 0.65 and 1.0. Decision: row
``decision_time``, ss_cold, vcm 0.65 and 1.0, slowest of each sign, ns.

.. list-table::
   :header-rows: 1

   * - Change
     - Load diff. SAR, capture (fF)
     - Idle diff. SAR, capture (fF)
     - SAR offset (mV)
     - Capture offset (mV)
     - SAR +1, -1 mV (ns)
     - Capture +1, -1 mV (ns)
   * - drawn before
     - +0.51, -0.02
     - +0.61, 0.00
     - +0.60, +0.74
     - -0.01, -0.01
     - 2.20, 2.06; 2.35, 2.15
     - 2.12, 2.11; 2.24, 2.22
   * - A: every drain stub, up and down, spans both levels of its pair
     - +0.35, -0.20
     - +0.25, -0.38
     - +0.49, +0.59
     - -0.15, -0.18
     - 2.18, 2.07; 2.32, 2.17
     - 2.11, 2.13; 2.22, 2.24
   * - B: A, and pair row ``in_bn``, ``in_ap``, ``in_an``, ``in_bp`` from
       the axis out
     - +0.43, -0.21
     - +0.20, -0.21
     - +0.57, +0.70
     - -0.16, -0.21
     - 2.21, 2.07; 2.35, 2.16
     - 2.10, 2.13; 2.22, 2.24
   * - C: row as before; capture stubs up, SAR switch and reset stubs down
     - -0.01, +0.05
     - +0.24, -0.32
     - +0.05, +0.05
     - +0.13, +0.18
     - 2.12, 2.10; 2.23, 2.21
     - 2.14, 2.10; 2.26, 2.20
   * - D, kept: C, and the capture drains' reset stubs down
     - -0.01, -0.08
     - +0.24, -0.36
     - +0.07, +0.05
     - -0.01, -0.01
     - 2.12, 2.10; 2.23, 2.21
     - 2.12, 2.11; 2.24, 2.22

Before C, an extraction-only scan of five pair-row orders, each with every
choice of spanning stubs for either pair up from the pair row and down from
the mode row (80 layouts), found two with both load differences within
0.05 fF: C, and C's stubs with the pair row ``in_bn``, ``in_an``, ``in_ap``,
``in_bp`` from the axis out, which was not simulated.

Result, D (extracted, ``signoff sim signoff/core.toml decision``, three
corners): both signs of a 1 mV input decide within 0.025 ns of each other in
both modes at every corner, 2.24 ns worst (capture +1 mV, ss_cold, vcm 1.0).
The hold inputs still couple 0.13 fF, and the block is as large as before.
