Droop bench: DLDO gain from the loaded clock
============================================

The bench DLDO first took its update window from the ``clk`` net that also clocks HORDE.
That net's edge is slowed by the controller's clock tree, so the RC-timed window was about
1.4 times longer than on an ideal clock and the loop gain rose with it. At tt the 60 mA step
then gave 247 mV instead of the 345 mV of the bench rail alone (droop run at tt, schematic).
The window now comes from the ideal copy of the clock (``clk_s``), while the flag flip-flop
stays on ``clk`` as in the DLDO.
