Capture timing design
=====================

Every ``clk`` edge starts one slot. A chain of one ``dlygate4sd1`` and six
``dlygate4sd3`` delays ``clk``; each slot signal is the difference between
``clk`` and one tap, so rising and falling edges give the same slot. The
``dlygate4sd3`` cells have long-channel inner stages, so the chain moves only
about 12 % from tt to either extreme corner.

============ ===================== =========================================
Signal       Formed from           Meaning in a slot
============ ===================== =========================================
hold window  ``clk``, ``clk_end``  non-holder's ``track`` low, edge to tap 7
``strobe``   ``clk``, tap 5        rises at tap 5, clocks both registers
``cmp_clk``  tap 1, tap 7          high from tap 1 to tap 7
============ ===================== =========================================

The holder register (``sg13g2_dfrbp_1``, ``Q`` is the inverse of ``sel_a``)
loads ``out`` when ``valid`` is high and keeps its state otherwise. The result
register loads the inverse of ``valid and (out xor sel_b)``, so ``higher`` is
high when the holder was kept, and holds it for the whole next slot. Both
registers are reset while the block is idle, which sets ``sel_a``, and their
clock is gated by ``cap_en``. Because ``cap_en`` changes just after a rising
edge, while ``strobe`` is low, the gate makes no extra edge.

Each ``track`` output is one complex gate of own devices. It is pulled low by
the static hold term (``sar``, or ``cap_en`` with the branch holding) or by
``cap_en`` with the hold window, written out as ``clk_p`` with the inverse of
``clk_end`` or ``clk_n`` with ``clk_end``. ``clk_n`` comes from an ``inv_2``
and ``clk_p`` from an always-on pass gate of the same delay, so both edge kinds
reach ``track`` through one stage. The holder's static term settles two delay
cells before the window closes.

In hold and SAR mode ``cmp_clk`` is ``sar`` with the inverse of tap 1 and tap 7,
a pulse of about 3 ns after each falling edge only.

Results
-------

Schematic, slot bench, ``signoff sim``, with ``sample_hold`` and the comparator.
Times are from the ``clk`` pin at half swing. ``update_ns`` is the later of
``sel_a`` and ``higher``. ``idd_ua`` is both blocks over six clock periods of
capture.

========= ============ ============ ======= ========== ====== ====== =======
Corner    aperture     aperture     cmp_ns  update_ns  slot   mode   idd_ua
          rise (ns)    fall (ns)                       errors errors
========= ============ ============ ======= ========== ====== ====== =======
tt        0.148        0.139        0.473   2.08       0      0      82.8
ss_cold   0.192        0.183        0.648   2.53       0      0      75.0
ff_hot    0.123        0.114        0.361   1.78       0      0      93.2
========= ============ ============ ======= ========== ====== ====== =======

Of ``idd_ua`` at tt, 48 uA is this block and 35 uA the comparator. The delay
chain takes about 12 uA, the registers 7 uA and the ``cmp_clk`` driver with the
comparator's clock load about 8 uA.

The slot bench covers both edge kinds, both holders and both outcomes
(``slot_cases`` = 8), with rail steps down to 1 mV. It also checks idle, the
hold and SAR stretch (``cmp_clk`` after falling edges only, both ``track`` low,
``sel_a`` frozen) and the return to idle.

Limits
------

The first slot after ``cap_en`` rises samples one rail level on both branches,
because ``cap_en`` arrives after the edge, so its holder and ``higher`` are
arbitrary. The slot that begins at the edge where ``cap_en`` falls is dropped.
If ``valid`` rises within the registers' setup time of ``strobe``, the two
registers can disagree for that slot.
