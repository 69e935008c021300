Conversion stops in ngspice
===========================

With the ``conv`` gate no decision is made before the DAC samples, and the ten droop runs of
the clean-clone CI run of d9ab14d all went through (extracted ``sample_hold`` and
``comparator``). Four runs outside CI still stop with "timestep too small" inside the eight
SAR decisions:

======================================== ============ =======================================
Run (fresh clone, extracted core)        Stop         Node named
======================================== ============ =======================================
rail_shape, tt, kit-cell, 300 mV, 5 ns   464.6 ns     ``xclk.net1``
rail_shape, ff_hot, 60 mV, 5 ns          564.1 ns     ``vref``
rail_shape, ff_hot, 300 mV, falling edge 544.1 ns     none recorded
hold at the ff_125 crossing, 0.65 V      444.7 ns     ``vref``
hold, ss_cold, 85 C, 0.955 V, with the   523.9 ns     ``xbuf_clk.net1``
mux trim of attempt 3 (note "Capture
decision bias from the swap step on the
drawn core"), clean-clone CI of 4473925
======================================== ============ =======================================

The rail-shape runs are from ``make rail-shapes`` on a9521e5 and the first hold run from
``make crossings`` on the same clone; the second hold run is a CI row, and the trim that gave it
was taken back. With the delay line replaced by parallel taps, droop runs stopped the same way
inside the capture pair's decisions after a long step ("Capture timing: delay taps in place of
the delay line"). The node that ngspice names is the first one in node order
that fails its test and says little about where the solve fails (In-capture hold: drift while
the capture pair decides, Stop at tt, 0.65 V). Not traced: the input that the SAR pair had at
the stopping decision was not read from these runs. A decision that starts with almost no
input, as the stops before the ``conv`` gate did, is the first thing to check. Not fixed;
listed under ``rail_shapes`` and ``crossing_aims`` in ``signoff/pending``.
