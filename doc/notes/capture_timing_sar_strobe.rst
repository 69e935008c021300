Capture timing: SAR strobes on equal inputs
===========================================

``capture_timing`` strobed the comparator on every falling ``clk`` edge while ``sar`` was
high. From the handover through the eight settle clocks and the DAC's sampling edge the SAR
pair therefore decided about nine times with ``top`` and ``top_ref`` both reset to ``vref``,
from the pair's own offset alone (+0.07 mV without mismatch on the drawn comparator), at the
latch's metastable point. The controller read none of these decisions. On the drawn core two
droop runs stopped there with "timestep too small" (clean-clone run of cc0bca3: tt, 30 mA at
465 ns and ff_hot, 60 mA at 364 ns, both between ``droop_done`` and the DAC's sampling), as
the hold bench had before its ``top`` was set apart from ``top_ref`` (Hold bench: timestep too
small on the extracted core).

Fix: the controller brings out ``conv``, its ``trial`` register, high from the rising edge
that sets bit 7 to the rising edge that reads bit 0, and the SAR strobe window of
``capture_timing`` is ``sar & conv & !clk_d1 & clk_end``. ``conv`` changes only after rising
edges, so it is stable at every falling edge, and the SAR pair decides exactly the eight bits
that the controller reads. The droop bench counts the comparator clock's rises from the
DAC's sampling (fall of ``sample``) to ``ready`` (``sar_strobes``, row ``sar_strobes`` of
8 to 8) and the time from that sampling to the first of them (``strobe_quiet_ns``).
