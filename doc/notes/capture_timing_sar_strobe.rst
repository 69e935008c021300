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

Droop bench after the fix, drawn core (sample_hold and comparator extracted, the other blocks
from their schematics), ``signoff sim signoff/horde.toml droop``, one run at a time at each
corner; the kit-cell controller at tt, the co-simulated one at ss_cold and ff_hot and in the
falling-edge case (``dldo_fall`` 1, 30 mA). Minutes are each run's time in its run folder,
about its CPU time on a shared machine.

========= ======== ======== ======== ======== ======= ========= ======== ========== ========== =======
Corner    Case     code     stored   done     idd     strobes,  conv.    buffer     converter  minutes
                   error    error    delay    (uA)    quiet     error    error      error
                   (mV)     (mV)     (ns)             (ns)      (mV)     (mV)       (mV)
========= ======== ======== ======== ======== ======= ========= ======== ========== ========== =======
tt        10 mA    1.41     0.08     40.53    272.9   8, 20.34  -1.55    -0.09      -1.46      17.9
tt        30 mA    0.15     0.73     40.52    271.3   8, 20.34  +0.50    -0.05      +0.55      19.2
tt        60 mA    1.02     0.57     40.49    270.5   8, 20.34  +1.45    -0.05      +1.50      17.7
tt        fall     1.76     0.72     40.03    229.7   8, 20.53  -1.13    -0.13      -1.00      5.1
ss_cold   10 mA    2.64     0.09     30.21    175.4   8, 20.77  +2.64    -0.17      +2.81      4.2
ss_cold   30 mA    3.92     0.18     40.26    176.1   8, 20.77  +4.02    -0.13      +4.15      4.3
ss_cold   60 mA    0.83     0.31     40.20    175.1   8, 20.77  +1.06    -0.09      +1.15      4.1
ss_cold   fall     2.18     0.10     40.06    174.0   8, 20.73  +2.18    -0.13      +2.32      4.1
ff_hot    10 mA    2.47     1.60     40.16    303.7   8, 20.41  +3.94    -0.10      +4.04      5.8
ff_hot    30 mA    3.62     1.38     40.15    301.6   8, 20.41  +4.85    -0.07      +4.92      5.8
ff_hot    60 mA    0.84     0.75     40.11    300.9   8, 20.41  +1.44    -0.04      +1.48      6.8
ff_hot    fall     2.24     1.03     39.98    299.5   8, 20.40  +3.10    -0.07      +3.17      5.6
========= ======== ======== ======== ======== ======= ========= ======== ========== ========== =======

The two cases that had stopped (tt, 30 mA and ff_hot, 60 mA) run through. The supply current
of the co-simulated runs leaves the controller out. At tt the kit-cell runs draw 270.5 to
272.9 uA, against 291 and 288 uA at 10 and 60 mA before the gated clocks (clean-clone run of
cc0bca3), and take 17.7 to 19.2 minutes against 20.6 at most there. The conversion error is the converter's
alone within 0.2 mV: the buffer follows the held value to -0.04 to -0.17 mV at the DAC's
sampling.

The tt 30 mA code lands 0.15 mV from the rail minimum, and signoff read 0.1561 mV against
the 8 mV limit as a figure without its unit prefix and left the code-error rows unmeasured;
the tt 10 mA held value lies 0.076 mV from the minimum and left the stored-error row
unmeasured the same way. The droop bench lists ``code_error_mv`` and ``stored_error_mv`` in
``as_printed``.
