Hold bench: timestep too small on the extracted core
====================================================

In the clean-clone run of f2a02ac, with sample_hold and comparator extracted, the hold bench
at ss_cold, 85 C, 0.65 V held stopped at 267 ns with "Timestep too small ... trouble with
node xbuf_clk.net1", as did both 125 C stretch runs at tt (345 ns). The same deck had run all
14 cases on the schematic. The extracted bootstrap and mux nets now switch with small
capacitors against large ones, and with ``trtol`` 100 the step control accepts steps that
the next Newton solve cannot follow at an edge of the bench clock buffer.

Runs of the tt, 125 C, 0.65 V case alone (ngspice on the CI run folder):

============================== =================================================
Setting                        Result
============================== =================================================
as in the deck (trtol 100)     stops at 345 ns
trtol 100, method trap         stops at 802 ns
trtol 20                       finishes: drift 0.206 mV, swap 6.41 mV
============================== =================================================

Not yet fixed: trtol 20 costs about three times the CPU of the hold bench, whose 14 runs are
already the largest share of CI time. The row stands in ``signoff/pending``.
