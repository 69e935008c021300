Bench deck faults
=================

Two deck faults were found while running the corners.

============= ========================================== ==========================================
Deck          Failure and cause                          Fix
============= ========================================== ==========================================
buffer_dc     Mismatch sample 21 at tt lost the          ``.option rshunt=1e13``; the 30 samples
              operating point of its loop-gain points    then all ran (``signoff sim buffer_dc
              (singular matrix at the DAC's bit-gate     --samples 30``, tt, sigma 1.20 mV).
              nodes), so the ``buffer_offset`` row had
              no value.
slot          The decision-bias captures stopped with    ``lt`` in place of ``<``. The bench then
              "vector holder_ok is not available" at     printed its bias at tt and ss_cold
              ss_cold and ff_hot: ngspice reads ``<``    (``doc/notes/capture_timing_decision_bias.rst``).
              in a ``let`` as an input redirection.
============= ========================================== ==========================================
