In-capture hold: drift while the capture pair decides
======================================================

Without ``droop_done`` (a limit cycle until the 1024-cycle timeout, or an arm while ``trig`` was
high) the holder keeps the minimum for up to 20 us while the capture pair decides on both
edges. ``bench/capture_hold.sp`` (bench ``capture_hold``, row ``capture_hold_drift``: 1 mV in
2 us at 85 C, 0.65 and 0.955 V held) captures the droop of the hold bench, then keeps
``cap_en`` high and ``sar`` low with the rail at 1.10 V, above the holder, and reads the
holder from the end of its own slot over 2 us: 200 slots. The slot's end is read 0.2 ns
before the first comparator clock rise that comes 5 ns or more after the holder's last track
fall, where the latch is still in reset, as in the hold bench.
The DAC is the real block with ``sample`` high and every bit low, as the controller leaves
it in capture. ``sample_hold`` and ``comparator`` are extracted, the other blocks are
schematics.

Figures
-------

``signoff sim signoff/horde.toml capture_hold --corner C -j 2``, both held levels at each
corner, with the window as above (minutes: wall time of each run from its folder, two runs at
a time on a shared machine):

========= ========== =============== ================ ============
Corner    Held (V)   drift_mv        first 1 us (mV)  Minutes
========= ========== =============== ================ ============
tt        0.65       stopped (70 ns)                  0.7
tt        0.65       0.064 (+) *     -0.042           12
tt        0.955      0.068 (+)       +0.178           11
ss_cold   0.65       0.130 (-)       -0.123           11
ss_cold   0.955      0.130 (+)       +0.186           11
ff_hot    0.65       0.131 (-)       -0.049           11
ff_hot    0.955      0.297 (-)       +0.006           11
========= ========== =============== ================ ============

The sign in brackets is the drift's; the row marked * has 100 ps clock edges (below). The
row stands on ff_hot, the worst corner run, and is
met there: 0.297 mV against 1 mV. In CI its two runs add about 22 CPU-minutes.

The first runs of this bench opened the window 9 ns after the holder's last track fall and
gave 2.070 mV at ss_cold, 0.955 V (0.382 mV at 0.65 V, 0.095 and 0.194 / 0.277 mV at tt and
ff_hot). The section below is from those runs.

Cause of the loss at ss_cold
----------------------------

The loss at ss_cold is not a residue that each slot leaves: over the last 1 us (100 slots)
the holder moves 0.056 mV there, 0.6 uV a slot, and 0.110 mV at tt. It is the holder's own swap,
still settling when the window opens 9 ns after its track fall. Up to 190 ns this bench and
the hold bench run the same capture, and their ``h_open`` agree (957.409 mV at ss_cold,
0.955 V). Scratch runs of the hold bench's decks at 85 C, 0.955 V held, stopped at 230 ns
with more nodes saved (1.3 CPU-minutes each), give the holder's slot:

=================================== ==================== ====================
Event in the holder's slot (140 ns) tt                   ss_cold
=================================== ==================== ====================
``cmp_clk`` high                    140.63 to 144.46 ns  140.80 to 145.68 ns
``sel_a`` moves                     143.65 ns            144.72 ns
holder low during the decision      930.9 mV             934.3 mV
holder peak                         964.1 mV, 145.6 ns   963.4 mV, 147.6 ns
``buf_in`` low                      773.6 mV, 145.7 ns   778.0 mV, 148.0 ns
holder at the window's start        954.32 mV            957.34 mV
holder at the next edge (150 ns)    954.34 mV            955.82 mV
holder at 215 ns                    954.90 mV            955.65 mV
=================================== ==================== ====================

The capture pair's gate charge holds both hold nodes about 20 mV low while the latch decides;
when ``sel_a`` moves, the mux bootstrap draws its charge through ``buf_in``, and ``buf_in``
then recharges from the new holder. At tt this is over by 148 ns. At ss_cold the decision
ends 1.2 ns later, and ``buf_in``'s low comes 2.3 ns later, so the holder is 1.7 mV above its
settled value when the window opens and 0.2 mV at the next edge, where the next slot starts.
The window, which starts at the end of the holder's slot to leave the swap out, takes in its
last 1.7 to 2 mV at ss_cold (2.6 mV at 125 C).

At tt the holder instead gains 0.46 mV in the two slots after its own (954.32 to 954.78 mV
from 149.3 to 170 ns), while the rail rises through 970 to 1040 mV, 15 to 90 mV above it; the
hold bench's ``settle_mv`` of +0.51 mV at tt, 0.955 V, 85 C is this (+0.44 mV at ff_hot, not
run with more nodes saved).

The largest steady loss is at ff_hot, 0.955 V: 0.304 mV in the last 1 us, 3 uV a slot, where
the hold bench loses 0.04 mV in the 1.6 us after its conversion with no slots. At that rate
the 20 us of a timeout would cost about 6 mV; its node and phase were not traced.

Fix: a scratch copy of the hold bench's run at ss_cold, 85 C, 0.955 V with more nodes saved
showed that what the 9 ns window read was the comparator's reset kick: each comparator clock
edge moves both hold nodes, about 20 mV down while the latch decides and about 25 mV up as it
resets, and at ss_cold the upward kick had not returned 9 ns after the track fall (958.96 mV
at 149 ns against 955.2 mV just before the next comparator clock). The window now opens at
the end of the holder's slot, just before the next comparator clock, in both benches; no
block was changed.

Stop at tt, 0.65 V
------------------

The tt run at 0.65 V held stopped at 70 ns, the start of a rising clock edge, with
"Timestep too small ... trouble with node vref". Nothing switched at that time: the
comparator had reset after the 60 ns slot, and the step before the clock's breakpoint was
0.17 ns. ngspice names the first node, in node order, that fails its convergence test, and
``vref`` is the first node of this deck that no source sets; the hold bench's earlier stops
named ``rail``, ``clk`` and ``xbuf_clk.net1``, the first such nodes of that deck. The named
node therefore says little about where the solve fails.
Scratch copies of the run to 72 ns ran past 70 ns with ``vref`` fed through 50 ohm in
place of 5, and with the DAC replaced by the hold bench's former fixtures; neither is a
cause, and the device that fails the solve was not found. Not fixed.

Workaround, cause not found: the clock source's edges are 100 ps, as on the droop bench, in
place of 50 ps. With that change alone the tt, 0.65 V run goes through (scratch copy of the
run folder, 12.2 CPU-minutes): ``drift_mv`` 0.064, -0.042 mV in the first 1 us. A copy of
the 50 ps run cut short at 100 ns also ran past 70 ns, so the stop follows ngspice's step
control at the clock's breakpoint rather than a node of the circuit. The other corners' figures
in the table above are from the 50 ps deck; the row's figure at ff_hot with 100 ps edges is in
the README, from the clean-clone run.
