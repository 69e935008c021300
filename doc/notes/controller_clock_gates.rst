Controller clock gates: latch reset merged into its gate
========================================================

The first gated controller wrote each clock-gate latch with an asynchronous reset
(``if (!rst_n) en_l = 0; else if (!clk) en_l = en;``), meant for ``sg13g2_dllrq_1``
(``GATE_N`` on ``clk``, ``RESET_B`` on ``rst_n``). Yosys (``proc``, then ``dfflibmap``) made
each one a plain ``sg13g2_dlhq_1`` whose ``GATE`` was ``nand2(rst_n, clk)`` and whose ``D`` was
``en`` gated by ``rst_n``: the reset became logic in front of the latch, a second path from
``clk`` into every gate (``make build``, ``build/synth.log``).

Fix: the latches have no reset (``if (!clk) en_l = en;``). Each flip-flop behind a gate has
its own reset, and the gate's latch is open in every low phase of ``clk`` from the start, so
its state before the first clock does not matter. Yosys maps the gate of the rising-edge
registers to ``sg13g2_dlhq_1`` on ``inv_1(clk)`` and ``sg13g2_and2_1``, and that of the
falling-edge counters to ``sg13g2_dlhq_1`` on ``clk`` and ``sg13g2_nor2b_1`` (``!clk &
en_l``). ``tests/test_clock_gates.py`` checks that every flip-flop clock is ``clk``, its
inverse, or such a gate whose output is held low while its latch is open.
