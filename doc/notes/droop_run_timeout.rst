Droop bench: run time-out
=========================

The clean-clone ``.ci/run`` of 55f4cea failed: all three tt droop runs with the kit-cell
controller passed the droop bench's 30-minute time-out and gave no value. Every other row gave
the same figures as the run of 40301da (extracted ``sample_hold`` and ``comparator``).

Cause: a slower machine. The same benches and runs took 404.0 CPU-minutes in the clean-clone run
of 834fcbd against 194.4 in that of 40301da, and a tt kit-cell run 39.1 to 41.8 minutes against
20.8. One hold run of the 55f4cea folders (tt, 85 C, 0.65 V held), run again alone on the same
machine, took 4.4 minutes against 4.7 with eight runs sharing the eight cores, so the cores, not
their sharing, set the time.

Fix: the droop and capture-hold benches allow 60 minutes a run. The capture-hold runs had not
stopped, but took 21 to 23 minutes of their 30. With it the run of 834fcbd passed with every
figure unchanged. The CPU total stays open as ``ci_time``.
