Capture timing: decision bias between holder and fresh sample
=============================================================

Every comparison kicks both hold nodes while the comparator decides, and only
the holder carries the mux and the buffer input, so a fresh sample equal to
the holder need not be judged equal. The slot bench measures this as a rail
difference after its main slots, in two more captures. In each capture one
branch holds a flat level (0.945 V with branch b holding, 0.940 V with branch
a), and the fresh samples step from 0.6 mV above that rail level to 0.6 mV
below it, 0.05 mV a slot, on both edge kinds. The first slot judged lower sets
the flip point, half a step above its level. ``decision_bias_mv`` is the worse
of the two, positive when an equal fresh sample is judged higher. A capture
whose holder is not the intended branch, or that flips in its first slot or
never, counts in ``bias_errors`` and prints no bias.

========= ================= ================= =================
Corner    b holds (mV)      a holds (mV)      decision_bias_mv
========= ================= ================= =================
tt        +0.425            +0.475            +0.475
ss_cold   +0.325            +0.275            +0.325
ff_hot    outside the scan  outside the scan  none (bias_errors = 2)
========= ================= ================= =================

Slot bench, ``signoff sim`` at each corner, schematic, about 9 CPU minutes a
run. At ff_hot neither capture flips inside the scan of 0.6 mV either way, so
no bias figure is printed there.

The target is 0.1 mV. The hold nodes at the comparator clock show where it
comes from (tt, branch b holding):

- at equal rail levels the fresh sample sits 0.11 mV above the holder, which
  has lost 0.07 mV over the 13 slots before
- the comparator flips between hold-node differences of -0.28 and -0.33 mV
  (fresh minus holder), and -0.31 and -0.36 mV with branch a holding

The two captures agree within 0.05 mV although the comparator's sides swap,
so the bias belongs to holder and fresh sample, not to the comparator's
inputs. The extra load of the holder (about 75 fF of mux, trim and buffer
input on 3 pF) would make it drop less under the kick and favour the fresh
sample, the opposite sign; the measured sign points to the fresh node still
moving when the comparator fires, as its dummy bootstrap turns on after the
aperture. Both effects need a run that separates them: one with
``cbuf_in`` removed, and one with the comparator clock delayed by a cell.

Decisions near the flip point take 2.7 to 2.8 ns at tt, at the strobe, so one
step next to the flip can fall into the no-decision case, which reads as
higher. The flip point can therefore sit up to 0.05 mV low.

On the extracted core
---------------------

Slot bench at tt with ``sample_hold`` and ``comparator`` extracted, as drawn at 0e9dff2,
before the comparator's drain loads were balanced and the switch contacts spaced
(``signoff sim signoff/horde.toml slot --corner tt``; the scratch runs below took 10.4 and 10.9 CPU-minutes): ``slot_errors`` = 6 and
``bias_errors`` = 2. The bench takes the expected decision from the hold nodes at the
comparator clock, and on the drawn core those nodes are still moving then: a fresh sample
reads 1.3 to 3.1 mV below the value it holds a slot later, and a holder sits between 0.7 mV
below and 1.0 mV above its rail level. The three slots counted wrong (2, 11 and 15, two counts each) had
hold-node differences of 0.35 to 1.08 mV at the comparator clock, and in each the kept
branch is the one whose rail level was lower, 1 or 2 mV apart; every one of the 19 main
slots decided as the rail levels say. In both bias captures the fresh sample is judged
lower in the first slot of the scan, so the bias lies beyond 0.6 mV and no figure is
printed.

Two scratch runs on the same folder: ``cbuf_in`` at 1 fF in place of 60 fF gave 8 slot
errors, the comparator window started one delay cell later (``clk_d2``) gave 4; both left
``bias_errors`` at 2. The fresh node's settling at the comparator clock is the larger part;
the bench's reference would have to be read after the kick returns to judge the drawn core.
Not yet fixed; listed under ``decision_bias`` in ``signoff/pending``.
