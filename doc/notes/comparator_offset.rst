Comparator offset
=================

The comparator's offset sigma from mismatch was 3.77 mV with the capture pair
and 4.01 mV with the SAR pair at 0.65 V common mode (30 samples, tt), against
the specification's 4 mV and a design target of 3 mV. At 1.0 V common mode
the old deck stopped on about half of the samples, so that point was never
measured. The comparator is now sized for offset at both common modes, and
the offset bench finds the offset in one transient.

Cause
-----

The offset of each device was found by shifting its gate by 1 mV or its
length by 2 nm (the kit's per-instance length sigma) in the offset bench,
with nominal models, and scaling the change of the flip point by the kit's
threshold sigma (3.9 mV um NMOS, 2.2 mV um PMOS, over the square root of the
area). The table gives the input-referred sigma of one device of each pair
at tt, capture pair.

.. list-table::
   :header-rows: 1

   * - device
     - old size (um)
     - 0.65 V
     - 1.0 V
     - new size (um)
     - 0.65 V
     - 1.0 V
   * - input pair
     - 20/0.5
     - 1.29 mV
     - 1.59 mV
     - 20/0.5
     - 1.23 mV
     - 1.22 mV
   * - latch NMOS
     - 2/0.13
     - 2.09 mV
     - 12.5 mV
     - 6/0.5
     - 0.35 mV
     - 1.23 mV
   * - series switch NMOS
     - 3/0.13
     - 0.69 mV
     - 5.37 mV
     - 4/0.2
     - 0.08 mV
     - 0.27 mV
   * - series switch PMOS
     - 3/0.13
     - 0.43 mV
     - 2.32 mV
     - 4/0.2
     - 0.16 mV
     - 0.29 mV
   * - latch PMOS
     - 2/0.13
     - 0.31 mV
     - 1.38 mV
     - 3/0.3
     - 0.13 mV
     - 0.20 mV

The root sum of squares over both halves of each pair gave 3.7 mV at
0.65 V, as the samples did, and about 20 mV at 1.0 V. At 0.65 V the latch
NMOS of 0.26 um2 (7.6 mV each, and 1.5 % length sigma at 0.13 um) dominated.
At 1.0 V the tail, an 8/0.13 um switch, let the pair's current grow so much
that both latch sources fell to 0.05 V before the latch nodes crossed half
the supply (0.34 ns after the clock edge). The pair was then in triode with
no gain, and the latch and the series switches made the decision alone. The
old deck's wrong-sign cases at 1.0 V came from the same collapse.

Design
------

The tail was a 1.75/1 um NMOS when these figures were made; the drawn
comparator widened it to 2.5/1 um for its decision time
(``doc/notes/comparator_decision_time.rst``). With its gate at the clock level it acts as a
resistor of a few kohm, so at 1.0 V common mode the pair lifts its own source
(0.27 V at the decision instead of 0.04 V) and stays in saturation while the
latch regenerates. The mode switches beside it are 4/0.13 um. The latch NMOS
are 6/0.5 um (3 um2, 2.25 mV each), and about half of their offset reaches the
input at 1.0 V. The latch PMOS are 3/0.3 um. The series switches are 4/0.2 um,
long enough that the 2 nm length draw no longer matters and wide enough to
keep their drop small. The input pairs stay at 20/0.5 um (R6): a larger pair
raised the kick and the current and did not lower the latch's share. The
series switches and the idle-pair arrangement (R5) are unchanged.

Results
-------

Offset bench, schematic, 30 samples (seeds 1 to 30), tt. ``offset_mv`` is the
differential input (pos minus neg) at which the decision flips.

.. list-table::
   :header-rows: 1

   * - sar
     - vcm (V)
     - sigma (mV)
     - mean (mV)
     - range (mV)
     - old sigma (mV)
   * - 0
     - 0.65
     - 2.20
     - -0.13
     - -5.55 to 3.85
     - 3.77
   * - 0
     - 1.0
     - 2.56
     - 0.12
     - -5.40 to 5.30
     - not measured
   * - 1
     - 0.65
     - 1.91
     - 0.21
     - -2.93 to 4.85
     - 4.00
   * - 1
     - 1.0
     - 2.76
     - 0.33
     - -4.52 to 6.88
     - not measured

The old sigmas in the last column are from the same servo bench on the old
comparator (3.77 and 4.00 mV), which agree with the old ramp deck.

Nominal figures (offset bench, schematic, sar 0 and 1):

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - decision_ns
     - kick_p_mv, kick_n_mv (sar 0)
     - kick_p_mv, kick_n_mv (sar 1)
     - cmp_idd_ua
   * - tt
     - 0.65
     - 1.73
     - -9.1, -9.8
     - -13.5, -14.5
     - 34.9
   * - tt
     - 1.0
     - 1.83
     - -18.6, -18.8
     - -27.5, -27.7
     - 40.9
   * - ss_cold
     - 0.65
     - 2.00
     - -8.5, -8.7
     - -12.5, -12.9
     - 29.9
   * - ss_cold
     - 1.0
     - 2.17
     - -17.5, -17.6
     - -25.9, -26.0
     - 36.7
   * - ff_hot
     - 0.65
     - 1.62
     - -9.7, -10.8
     - -14.4, -16.0
     - 41.1
   * - ff_hot
     - 1.0
     - 1.67
     - -19.6, -19.9
     - -28.9, -29.4
     - 46.9

The old comparator decided in 0.62 ns at tt and 0.93 to 1.10 ns at ss_cold,
drew 30 and 37 uA at 0.65 and 1.0 V, and kicked each input by -16 and
-27 mV (sar 0).

The kick is the input's change from the clock edge to the rising ``valid``
of a +1 mV decision. It is the pair's channel charge, which grows with the
common mode, and it is equal on both inputs until the latch decides; the
0.7 to 1.0 mV difference at 0.65 V is the winning side's drain falling first.
After the reset both inputs carry -60 uV (3 pF) and -90 uV (2 pF) per
decision, equal within 0.5 uV (``residue_p_uv``, ``residue_n_uv``).

At 1.0 V common mode and tt the current is 40.9 uA nominal and 41.6 to
43.7 uA over the samples, 1 to 4 uA above the plan's 40 uA, because the
larger latch and switches are charged every 10 ns. At 0.65 V it is 35 uA.

Bench
-----

The bench clocks the comparator at 100 MHz with the inputs set through a
switch while it resets and floating while it decides, on 3 pF hold capacitors
(sar 0) or 2 pF top plate and replica (sar 1), with the idle pair's gates at
their real voltages (0.8 V hold nodes, or ``vref`` on top plate and
replica). Decision 0 warms up. Decisions 1 to 12 each step the differential
input against the decision, by 16 mV halved every step, so the input ends
within 8 uV of the flip point and the servo spans 32 mV either side. A
behavioural master and slave hold the input between decisions. The slave is
fed through a buffer: two capacitors joined by a switch shared their charge
and halved every step. Decisions 13 to 15 apply the result -1, +1 and -1 mV,
and ``decision_ns`` is the longer of the last two, each after a decision of
the other sign. The inputs then float through one reset for the residue.

A known-answer run with 2.345 mV added to ``hold_b`` gave 2.352 mV (scratch
copy of the deck, tt, old comparator, whose own offset was below 8 uV). A
sample whose offset lies outside the servo's span prints
``servo_range_exceeded`` and no offset. One sample takes 6.6 CPU-seconds
(120 samples in 787 s at tt).

Capture slot timing
-------------------

With this comparator the capture slot bench first failed: ``slot_errors`` was
30 and ``slot_cases`` 2 at tt and at ss_cold (``mode_errors`` 0), where the old
comparator gave 0 errors and an update 2.08 ns after the edge (slot bench, tt,
schematic). The holder register in capture_timing sampled ``valid`` on a strobe
about 1.5 ns after the comparator clock at tt, and the comparator's ``valid``
now rises 1.7 to 1.8 ns after it. The strobe was moved later in the delay line
(``doc/notes/capture_timing_strobe.rst``), and the slot bench now gives
``slot_errors`` 0 and ``slot_cases`` 8 at tt, ss_cold and ff_hot.
