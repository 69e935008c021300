Holder movement while the buffer slews
======================================

The hold bench at tt, 85 C and 0.65 V held moved the holder by 1.02 mV in the
2 us hold, over the 1 mV row, while the same block alone moved 0.09 mV. The
buffer output slews at about 3 mV/ns into the array, slower than the 3.5 mV/ns
droop of the stimulus, and was still 150 mV above ``buf_in`` at the minimum.
Until it catches up its input pair is unbalanced, and the charge that its input
capacitance takes as the output moves arrives on the holder through the mux.
The holder fell 4 mV between the minimum and the end of the buffer's slew,
about 0.9 mV of it inside the hold window (scratch copy of the hold deck ending
at 300 ns). At 0.955 V the droop is 45 mV and the hold bench gives 0.08 mV.

No change in the sample and hold removes this, since the charge is the buffer
input's. A faster buffer slew during capture, or less input capacitance on the
gates that move with the output, would.
