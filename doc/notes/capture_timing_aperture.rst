Aperture path
=============

The first track drivers were kit cells: an ``xnor2`` of ``clk`` and the end of
the delay line, a ``nand2`` with the holder flag and an ``a21oi_2``. The
aperture was 0.296 ns after a rising edge and 0.328 ns after a falling one at
ss_cold (slot, ss_cold). The ``xnor2`` needs two stages for one edge direction
and one for the other. An ``xor2`` followed by the ``a21oi_2`` alone was worse
(0.347 and 0.320 ns).

Each track output is now one complex gate of own devices. The pull-down is the
slot window written out, ``cap_en`` and (``clk_p`` with not ``clk_end``, or
``clk_n`` with ``clk_end``), in parallel with the static hold term. ``clk_n``
comes from an ``inv_2`` and ``clk_p`` from an always-on pass gate sized to the
same delay, so both edges reach the gate through one stage. The aperture is
0.176 and 0.168 ns at ss_cold, 0.134 and 0.126 ns at tt, 0.110 and 0.102 ns at
ff_hot (slot, every corner).
