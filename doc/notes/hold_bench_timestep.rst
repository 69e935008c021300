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
