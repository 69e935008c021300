Bench deck faults
=================

Two deck faults were found while running the corners, and one by the tests of the droop
bench's measurement include.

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
droop         The measurement include shared with the    Each code bit, ``par_vdd`` and
              rail_shape deck, in its tests on           ``par_vref`` start at 1e30 and withhold
              synthetic waveforms: with a code bit's     the figures if they keep it; the code is
              vector, ``par_vref`` or ``clk`` missing,   read only where the run stopped, with
              or a run that ended before the falling     ``ready`` above 1.0 V and ``clk`` below
              ``clk`` after ``ready``, the deck still    0.1 V. The droop run at tt, 30 mA,
              printed figures (code 125 mV off, or       co-simulated, drawn core, still prints
              empty). A failed ``let`` leaves its        every figure (code 210, code error
              vector as it was, and a missing ``clk``    0.18 mV).
              never meets the stop.
============= ========================================== ==========================================
