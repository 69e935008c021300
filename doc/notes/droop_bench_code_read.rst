Droop bench: code read before its last bit settled
==================================================

``conversion_error_mv`` (the code's mid-step against the held value at the DAC's sampling) was
+2.6 to +4.9 mV at ss_cold and ff_hot and -0.8 to -2.6 mV at tt on the drawn core, while the
code-edge bench put the DAC and comparator within 1 mV. The droop bench now splits it at the
DAC's sampling into ``buffer_error_mv`` (``ain`` against the holder) and
``converter_error_mv`` (the code's mid-step against ``ain``). With the ``conv`` gate the buffer
part is -0.04 to -0.17 mV at every corner, so the converter carried all of it: +4.04 and
+4.92 mV at ff_hot, 10 and 30 mA, +2.81 and +4.15 mV at ss_cold (Capture timing: SAR strobes
on equal inputs).

Cause: the deck stopped at the first time point with ``ready`` above 1.0 V and read the code
there. The controller clears bit 0, when the last decision says so, on the same rising edge
that raises ``ready``. In the co-simulated view ``ready`` leaves its bridge and buffer before
``code0`` has fallen, so the run stopped with ``code0`` at 0.70 V (ff_hot, 30 mA, 1.26 V
supply) and read it as 1. The code was one LSB high in every such case, which is the +4 mV
part. The comparator had decided right: in that run ``top - top_ref`` was -1.07 mV at the
bit 1 trial and +2.75 mV at the bit 0 trial (scratch copy of the run folder with ``top``,
``top_ref`` and ``ain`` saved), which gives code 210 against the 211 read. At tt the kit-cell
flip-flop of ``code0`` switched before ``ready`` crossed 1.0 V, so the tt runs read the right
code and only quantisation remained.

Fix: the run goes on to the falling ``clk`` edge after ``ready`` (``stop when v(ready) > 1.0
when v(clk) < 0.1``), where a user would read the code, and any code bit between 10 % and
90 % of the supply at the end of the run withholds the figures.

A longer delay from the DAC's top-plate switches to its bottom plates (delay inverters at
L = 1.0 um in place of 0.4 um) was tried first in a scratch run of the same case and left the
code and ``converter_error_mv`` unchanged (211, +4.97 mV), so the DAC's sampling was not the
cause. It was not kept.

ff_hot after the fix (``signoff sim signoff/horde.toml droop --corner ff_hot``, drawn core,
co-simulated controller): ``conversion_error_mv`` -0.06 mV at 10 mA (code 236) and +0.85 mV at
30 mA (code 210), code error 1.53 and 0.38 mV. Every corner's figures are in the README, from
the clean-clone run.
