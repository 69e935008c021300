Capture timing design
=====================

Every ``clk`` edge starts one slot. A chain of one ``dlygate4sd1`` and nine
``dlygate4sd3`` delays ``clk``; each slot signal is the difference between
``clk`` and one tap, so rising and falling edges give the same slot. The
``dlygate4sd3`` cells have long-channel inner stages, so the chain moves only
about 12 % from tt to either extreme corner.

============ ===================== =========================================
Signal       Formed from           Meaning in a slot
============ ===================== =========================================
hold window  ``clk``, ``clk_end``  non-holder's ``track`` low, edge to tap 10
``strobe``   ``clk``, tap 8        rises at tap 8, clocks both registers
``cmp_clk``  tap 1, tap 10         high from tap 1 to tap 10
============ ===================== =========================================

The holder register (``sg13g2_dfrbp_1``, ``Q`` is the inverse of ``sel_a``)
loads ``out`` when ``valid`` is high and keeps its state otherwise. The result
register loads the inverse of ``valid and (out xor sel_b)``, so ``higher`` is
high when the holder was kept, and holds it for the whole next slot. That
term is a ``mux2`` on ``out`` between two ``nand2`` of ``valid``, so it settles
with the holder register's input. Both
registers are reset while the block is idle, which sets ``sel_a``, and their
clock is gated by ``cap_en``. Because ``cap_en`` changes just after a rising
edge, while ``strobe`` is low, the gate makes no extra edge.

Each ``track`` output is one complex gate of own devices. It is pulled low by
the static hold term (``sar``, or ``cap_en`` with the branch holding) or by
``cap_en`` with the hold window, written out as ``clk_p`` with the inverse of
``clk_end`` or ``clk_n`` with ``clk_end``. ``clk_n`` comes from an ``inv_2``
and ``clk_p`` from an always-on pass gate of the same delay, so both edge kinds
reach ``track`` through one stage. The holder's static term settles after the
strobe, and the window closes two delay cells after it.

In hold and SAR mode ``cmp_clk`` is ``sar`` with the inverse of tap 1 and tap 7,
a pulse of about 3.2 ns (3.9 ns at ss_cold) after each falling edge only.

Results
-------

Schematic, slot bench, ``signoff sim``, with ``sample_hold`` and the comparator.
Times are from the ``clk`` pin at half swing. ``update_ns`` is the later of
``sel_a`` and ``higher``. ``idd_ua`` is both blocks over six clock periods of
capture.

========= ============ ============ ======= ========== ====== ====== ======== =======
Corner    aperture     aperture     cmp_ns  update_ns  slot   mode   min_diff idd_ua
          rise (ns)    fall (ns)                       errors errors (mV)
========= ============ ============ ======= ========== ====== ====== ======== =======
tt        0.148        0.139        0.474   3.17       0      0      0.768    94.9
ss_cold   0.192        0.183        0.648   3.80       0      0      0.048    85.6
ff_hot    0.123        0.114        0.361   2.76       0      0      0.783    107.3
========= ============ ============ ======= ========== ====== ====== ======== =======

Of ``idd_ua`` at tt, 55 uA is this block and 40 uA the comparator. The
three added delay cells and the holder updates raised this block from 48 uA.

The non-holder's ``track`` rises 3.72 to 3.75 ns after the edge at tt and
4.28 to 4.41 ns at ss_cold, and ``update_ns`` at ss_cold is 3.80 ns, later
than the plan's 3.5 ns for the update and the start of tracking. The
decision itself sets this, because at ss_cold the comparator decides 1 mV at
1.0 V common mode 2.8 ns after the edge, and the register, its static term and
the track driver need about 1 ns after the strobe. Tracking still has 5.6 ns,
eight time constants of 0.7 ns, before the next edge.

The slot bench covers both edge kinds, both holders and both outcomes
(``slot_cases`` = 8), with rail steps of 2 mV near 0.95 V, where the
comparator decides slowest, and steps down to 1 mV near 0.78 V. It also checks idle, the
hold and SAR stretch (``cmp_clk`` after falling edges only, both ``track`` low,
``sel_a`` frozen) and the return to idle.

Limits
------

The first slot after ``cap_en`` rises samples one rail level on both branches,
because ``cap_en`` arrives after the edge, so its holder and ``higher`` are
arbitrary. The slot that begins at the edge where ``cap_en`` falls is dropped.
If ``valid`` rises within the registers' setup time of ``strobe``, the two
registers can disagree for that slot.
