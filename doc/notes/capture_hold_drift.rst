In-capture hold: drift while the capture pair decides
======================================================

Without ``droop_done`` (a limit cycle until the 1024-cycle timeout, or an arm while ``trig`` was
high) the holder keeps the minimum for up to 20 us while the capture pair decides on both
edges. ``bench/capture_hold.sp`` (bench ``capture_hold``, row ``capture_hold_drift``: 1 mV in
2 us at 85 C, 0.65 and 0.955 V held) captures the droop of the hold bench, then keeps
``cap_en`` high and ``sar`` low with the rail at 1.10 V, above the holder, and reads the
holder from the end of its own slot (its last track fall plus 9 ns) over 2 us: 200 slots.
The DAC is the real block with ``sample`` high and every bit low, as the controller leaves
it in capture. ``sample_hold`` and ``comparator`` are extracted, the other blocks are
schematics.

Figures
-------

``signoff sim signoff/horde.toml capture_hold --corner C -j 1``, one run each:

========= ========== =============== ================ ================ ============
Corner    Held (V)   drift_mv        first 1 us (mV)  last 1 us (mV)   CPU (min)
========= ========== =============== ================ ================ ============
tt        0.65       stopped (70 ns)                                   0.7
tt        0.955      0.095 (+)       +0.205           -0.110           11.6
ss_cold   0.65       0.382 (-)       -0.376           -0.006           12.2
ss_cold   0.955      **2.070** (-)   -2.014           -0.056           12.8
ff_hot    0.65       0.194 (-)       -0.113           -0.081           11.1
ff_hot    0.955      0.277 (-)       +0.027           -0.304           10.2
========= ========== =============== ================ ================ ============

The tt 0.955 V figure is read from the printed ``h_open`` and ``h_end`` of its run (954.320
and 954.415 mV): that run withheld its figures because the deck then required the rail
100 mV above the holder at the window's start, where the rail is still rising (16 mV
above it at 149.7 ns). The deck now requires 5 mV.

The sign in brackets is the drift's. The tt runs' CPU is split from the 12.4 minutes of the
two. The row stands on ss_cold, the worst corner, and fails there: 2.07 mV against 1 mV. In
CI its two runs add about 25 CPU-minutes.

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

Not fixed: ``spice/`` was not changed. A capture-pair decision that ends sooner at ss (the
holder's slot ends 9.6 ns after its edge, and the decision takes 4.9 ns of it), or a mux
bootstrap that does not draw its charge through ``buf_in`` (the sample_hold layout's scratch
run with 0.45 um ``mbottom`` devices settled 1 ns sooner), would let the swap settle within
the slot. Opening the window at the end of the capture instead would leave the swap out at
every corner, and this bench's later slots measure what the capture costs the holder.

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
