Holder movement while the buffer slews
======================================

The hold bench at tt, 85 C and 0.65 V held moved the holder by 1.02 mV in the
2 us hold, over the 1 mV row, while the same block alone moved 0.09 mV. In the
droop bench at 60 mA, tt, the holder ended 2.4 mV below the rail's minimum. The
buffer follows the holder through capture, and with 4 uA in its first stage and
a 0.6 pF Miller capacitor (unity gain near 3.5 MHz) it was still 120 to 170 mV
above ``buf_in`` at the minimum of a 60 mA droop. Its input device was then
cut off, and the gate charge that the device took while the output caught up
came off the holder through the mux.

The loss is set by how far the buffer lags when the last sample is taken, not
by the path, so the buffer was made to follow the droop. Its first stage now
runs at 12 uA with a 16/2 um pair, the Miller capacitor is 0.43 pF with a 2 kohm
nulling resistor, and the output device is 800/0.5 um at 120 uA, so that its
gate no longer sets the second pole. Unity gain is near 20 MHz. A first cut
with a 5/4 um pair had 1.84 mV of offset sigma over 30 samples; the wider pair
of the same length family brings it to 1.20 mV (row ``buffer_offset``).

The ``buffer_track`` bench (buffer, bias and DAC array behind a 3 pF holder
that samples a 345 mV raised-cosine droop and then holds) shows the change.
Figures are from ``signoff sim`` of the schematic.

======== ============= ============= ============== ==============
Corner   lag before    loss before   lag after      loss after
         (mV)          (mV)          (mV)           (mV)
======== ============= ============= ============== ==============
tt       121.1         -3.92         1.6            -0.065
ss_cold  172.5         -3.98         2.9            -0.074
ff_hot   93.0          -3.34         0.9            -0.064
======== ============= ============= ============== ==============

``lag`` is the buffer output above the holder at the minimum, ``loss`` the
holder's movement in the 510 ns that follow. The buffer then takes about
38 uA more at tt (``buffer_loop``, 138 uA with the bias).
