Hold bench: timestep too small on the extracted core
====================================================

In the clean-clone run of f2a02ac, with sample_hold and comparator extracted, the hold bench
at ss_cold, 85 C, 0.65 V held stopped at 267 ns with "Timestep too small ... trouble with
node xbuf_clk.net1", as did both 125 C stretch runs at tt (345 ns). The same deck had run all
14 cases on the schematic with ``trtol`` 100. The step had been 0.13 to 0.16 ns and fell to
2.5e-21 s in one point; the node that ngspice names changed from run to run (``clk``,
``rail``), and every stop lay 4 to 7 ns after a falling clock edge, in the comparator's
decision or reset.

Cause: the deck held ``top`` and ``top_ref`` at the same ``vref``, so each of the hundred
SAR-pair decisions of the hold started from the pair's own offset alone (0.6 mV on the
drawn comparator then) and regenerated slowly, near the latch's metastable point, into its
reset. A conversion never repeats such a decision a hundred times. That this is the stop's
cause is shown by the runs below, not by a trace of the Newton solve.

Fix: ``top`` is driven 6 mV above ``top_ref``, as in the slot bench, with ``trtol`` 100 as
before.

Runs of the stopping cases alone, on the run folders of that CI run, before the cause was
found (ngspice, one thread, user CPU from ``time``):

================================================ =============================================
Setting                                          Result
================================================ =============================================
trtol 100 (as before)                            ss_cold 85 C 0.65 V stops at 267 ns; tt
                                                 125 C 0.65 V at 345 ns
trtol 100, method trap                           tt 125 C stops at 802 ns
trtol 100, itl4 100                              stops at 267 ns
trtol 100, clock source edges 200 ps             stops at 267 ns
trtol 100, rshunt 1e12                           stops at 267 ns
trtol 100, gmin 1e-11                            finishes, but the drift moves by up to
                                                 0.14 mV against trtol 50 (0.134 against
                                                 0.023 mV at ss_cold, 85 C, 0.65 V): the
                                                 junction shunts leak into the hold node
trtol 100, reltol 3e-4                           ss_cold 85 C stops at 1.58 us
trtol 50, reltol 3e-4                            tt 125 C 0.65 V stops at 1.99 us
trtol 20                                         tt 125 C finishes: drift 0.206 mV
trtol 50                                         finishes every case tried: ss_cold 85 C
                                                 0.65 V (0.023 mV), tt 125 C 0.65 and 0.955
                                                 V at 1.26 and 1.14 V (0.208, 0.026, 0.221,
                                                 0.071 mV)
================================================ =============================================

Cost, ss_cold, 85 C, 0.955 V, both run side by side: 375 CPU-s at trtol 100 (drift
0.0989 mV), 505 CPU-s at trtol 50 (0.1104 mV). With trtol 50 the runs of all three corners
then stopped twice more (ff_hot, 85 C, 0.955 V at 1.84 us; tt, 85 C, 1.14 V, 0.955 V at
505 ns), so no tolerance alone was a fix.

With ``top`` 6 mV above ``top_ref`` and trtol 100, the tt, 85 C, 1.14 V case ran past its
stop, and ``signoff sim signoff/horde.toml hold`` at each corner ran all 18 cases through
(drawn blocks before their last changes: the comparator's drain wiring and the sample_hold
switch contacts). Drift in mV at 0.65 / 0.955 V held:

============ ================= ================= =================
Corner       85 C              125 C             85 C, 1.14 V
============ ================= ================= =================
tt           0.040 / 0.151     0.196 / 0.042     0.041 / 0.176
ss_cold      0.020 / 0.099     0.246 / 0.009     0.020 / 0.099
ff_hot       0.145 / 0.171     0.443 / 0.725     0.165 / 0.289
============ ================= ================= =================

Where a case had finished before the fix, its drift moved by 0.02 mV at most (ff_hot, 85 C,
0.955 V: 0.192 against 0.171 mV).

Not fixed: in the clean-clone run of cc0bca3, with the comparator's drain loads balanced
(SAR pair offset +0.07 mV without mismatch) and the sample_hold switch contacts spaced, the
125 C stretch case at ss_cold, 0.955 V stopped the same way at 1.167 us, 6.7 ns after a
falling edge, and two droop runs stopped between ``droop_done`` and the DAC's sampling,
while the comparator fires with ``top`` and ``top_ref`` both at ``vref`` (tt, 30 mA at
465 ns; ff_hot, 60 mA at 364 ns). The 6 mV input removes the stops only where the bench
sets the SAR pair's input; in the whole circuit the comparator still fires on equal inputs
before a conversion. Listed in ``signoff/pending``.

The droop stops are gone with the ``conv`` gate, which strobes the SAR pair only for the
eight conversion decisions (Capture timing: SAR strobes on equal inputs): tt, 30 mA and
ff_hot, 60 mA run through on the drawn core. The 125 C stretch hold case is not rerun.

Bench with one conversion
-------------------------

The hold bench now holds as the product does after a capture: the droop as before, then the
handover (``sar`` at 190.3 ns, ``cap_en`` low at 210.3 ns), eight settle cycles, ``sample``
low at 380.3 ns, eight SAR decisions on the falling edges from 400 to 540 ns with ``conv``
high from 390.3 to 550.3 ns, ``sample`` high again at 560.3 ns, then ``sar`` high and
``conv`` low. The DAC is the real block, its bits driven from kit buffers; they end two codes
below the held level, so every decision has 2 mV or more (``trial_min_mv``). The drift
window opens at the end of the holder's own slot and lasts 2 us (see the end of this note
for where that end is read). ``swap_mv`` is the
holder's move from the comparator clock of its own slot to the window's start. The run
prints the drift in three parts: to 375 ns (capture, handover, settle: ``settle_mv``), to
575 ns (the conversion: ``convert_mv``) and to the end (``idle_mv``).

With this deck the 125 C stretch case at ss_cold, 0.955 V held runs through
(``signoff sim signoff/horde.toml hold --corner ss_cold --at temp=125 --at vheld=0.955 -j 1``):
169 CPU-s, drift 2.692 mV (-2.655 mV of it before 375 ns), ``swap_mv`` +4.77 mV. The SAR pair
now decides eight times on 2 mV or more, in place of a hundred times near its metastable
point.

Run time: with the clock running, the deck took about 30 accepted steps a clock edge, set by
the edge's way through the timing block's delay line, at about 40 ms a step (the load of the
device models takes 87% of it; scratch runs at ss_cold, 125 C). After the conversion no
clocked path reaches the hold nodes (``cmp_clk`` stays low with ``conv`` low, the track lines
are static and the supply is ideal), so the clock stops after its falling edge at 580 ns. A
run took 8 minutes with the clock running to the end (wall time, ss_cold, 125 C, 0.955 V,
with other runs on the machine) and takes 2.3 to 3.0 CPU-minutes with it stopped (table
below). trtol 100 was not checked again on this deck.

Options tried and rejected for run time: ``.option klu`` (KLU in place of Sparse) gave NaN on
every node at the start of the transient at ss_cold, 125 C.

Figures, ``signoff sim signoff/horde.toml hold --corner C -j 1`` (extracted sample_hold and
comparator), drift and ``swap_mv`` in mV at 0.65 / 0.955 V held:

============ ========================= ========================= =========================
Corner       85 C                      125 C                     85 C, 1.14 V
============ ========================= ========================= =========================
tt           0.007 / 0.404             0.204 / 0.508             0.033 / 0.460
             swap +1.92 / +1.06        swap +2.08 / +1.12        swap +1.76 / +1.07
ss_cold      0.321 / **1.912**         0.255 / 2.692             0.321 / **1.912**
             swap +2.26 / +3.85        swap +2.52 / +4.77        swap +2.26 / +3.85
ff_hot       0.066 / 0.284             0.384 / 0.198             0.064 / 0.333
             swap +2.11 / +0.89        swap +2.20 / +0.95        swap +1.74 / +0.81
============ ========================= ========================= =========================

Signed, the drift is positive at tt and negative at ss_cold; at ff_hot it is negative except
at 0.955 V, 85 C, at both supplies. CPU: 15.5 minutes for the six runs at tt (2.5 each for
the two timed alone), 2.8 to 3.0 a run at ss_cold (17.3 for six), 2.3 to 2.9 at ff_hot (16.1
for six). ss_cold runs at 1.14 V already, so its third column repeats its first. The 14 runs
of CI (tt and ss_cold four each, ff_hot six) come to about 38 CPU-minutes.

Breakdown at 0.955 V, 85 C (mV): ``settle_mv`` +0.51, -1.80, +0.44 at tt, ss_cold,
ff_hot; ``convert_mv`` -0.12, -0.10, -0.12; ``idle_mv`` +0.02, -0.01, -0.04. The smallest
decision input (``trial_min_mv``) is 2.07 mV (ff_hot, 0.955 V).

The figures above were read with the window opening 9 ns after the holder's last track fall,
and ss_cold, 85 C, 0.955 V failed ``hold_drift`` there (1.91 mV against 1 mV, -1.80 mV of it
before 375 ns). A scratch copy of that run with ``buf_in``, ``ain`` and the buffer's nodes
saved shows why: every comparator clock edge kicks both hold nodes, about 20 mV down while the
latch decides and about 25 mV up as it resets, and at ss_cold the reset kick had not returned
9 ns after the track fall. At 149 ns, 0.4 ns before the window then opened, the holder read
958.96 mV, and 955.2 mV just before the next comparator clock, against 955.5 to 955.6 mV
once the capture had ended (190 ns to 2.2 us). The 9 ns had read the decay of the kick as
drift.

Fix: the window opens 0.2 ns before the first comparator clock rise that comes 5 ns or more
after the holder's last track fall, where the latch is still in reset; that is the end of
the holder's slot at every corner. The droop bench reads ``hold_loss_mv`` from the same
instant. ss_cold rerun with it (``signoff sim signoff/horde.toml hold --corner ss_cold -j 2``,
extracted), drift in mV at 0.65 / 0.955 V held: 0.068 / 0.290 at 85 C and 0.154 / 0.219 at
125 C, ``swap_mv`` +2.00 / +1.65 at 85 C. The figures at every corner with this window are in
the README, from the clean-clone run.
