Operating point at -40 C
========================

At ss_cold the operating point of decks holding ``sample_hold`` failed with NaN
on every node, after gmin and source stepping. Cascode middle nodes, stacked
off devices and the bootstrap islands have only leakage paths, which at -40 C
are near 1e-18 S, and the sparse solver rejects such pivots. Removing any one
group of devices did not cure it, and the failure moved with node order.

The pedestal and hold benches set ``.option rshunt=1e13``. The shunt adds 0.1 pA
per volt, well below the hot leakage that the hold bench measures, and about
20 mV over 2 us on the 10 fF dummy gate, which moves the hold node by 0.02 mV.
``pivtol=1e-18 pivrel=1e-5`` with ``itl1=500`` also converged in the same runs.
Any deck that holds the core at ss_cold (the droop bench) needs one of the two.
