Blocks
======

Every block is one subcircuit in ``spice/``, named as its file. Supplies come last
in every port list (``vdd vss``). Logic levels are ``vss`` and ``vdd``. Only kit
devices are used: ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim``, ``rppd`` and the
``sg13g2_*`` standard cells.

sample_hold
-----------

``.subckt sample_hold rail hold_a hold_b buf_in track_a track_b sel_a vdd vss``

Two matched branches. Each has a bootstrapped NMOS sampling switch in parallel
with a small long PMOS, half-size dummies of both on the hold side, and 3 pF of
``cap_cmim`` on the hold node. The NMOS dummy has its own antiphase bootstrap,
referred to the rail and frozen after it turns on. Switch and dummy wells are on
``vdd``. The buffer input mux connects ``buf_in`` to the branch that holds the
minimum.

======== ========= ==========================================================
Port     Direction Description
======== ========= ==========================================================
rail     in        sensed rail, 0.6 to 1.1 V
hold_a   out       hold node of branch A (to the comparator capture pair)
hold_b   out       hold node of branch B
buf_in   out       mux output to the buffer input
track_a  in        high: branch A tracks the rail; falling edge: A samples
track_b  in        high: branch B tracks the rail
sel_a    in        high: ``buf_in`` follows ``hold_a``; low: ``hold_b``
======== ========= ==========================================================

comparator
----------

``.subckt comparator hold_a hold_b top top_ref cmp_clk sar out valid vdd vss``

StrongARM latch with two NMOS input pairs on one latch. Each pair reaches the
latch through series switches that the mode opens, so the idle pair is
disconnected. An SR latch holds the last decision.

======== ========= ==========================================================
Port     Direction Description
======== ========= ==========================================================
hold_a   in        capture pair, positive input
hold_b   in        capture pair, negative input
top      in        SAR pair, positive input (DAC top plate)
top_ref  in        SAR pair, negative input (replica)
cmp_clk  in        high: evaluate; low: reset
sar      in        low: capture pair connected; high: SAR pair connected
out      out       high when the positive input of the connected pair is
                   higher; held through reset
valid    out       high once the latch has decided; low during reset
======== ========= ==========================================================

capture_timing
--------------

``.subckt capture_timing clk cap_en sar conv out valid track_a track_b cmp_clk sel_a higher vdd vss``

Turns every edge of ``clk`` into one capture slot. Built from kit standard cells
and own devices.

=============== ============================================================
Mode            Behaviour (``sar`` high wins over ``cap_en``)
=============== ============================================================
idle            ``cap_en`` low, ``sar`` low: both branches track, ``sel_a``
                high, no comparator clock
capture         ``cap_en`` high, ``sar`` low: one slot on each ``clk`` edge
hold and SAR    ``cap_en`` low, ``sar`` high: both branches hold, ``sel_a``
                frozen, ``cmp_clk`` fires on falling ``clk`` edges while
                ``conv`` is high
=============== ============================================================

======== ========= ==========================================================
Port     Direction Description
======== ========= ==========================================================
clk      in        capture clock, a slot on each edge
cap_en   in        high: capture
sar      in        high: hold and SAR; wins over ``cap_en``
conv     in        high: the SAR pair is strobed on falling ``clk`` edges;
                   changes only after rising edges
out      in        comparator decision
valid    in        comparator has decided
track_a  out       high: branch A tracks
track_b  out       high: branch B tracks
cmp_clk  out       comparator clock
sel_a    out       high: branch A holds the minimum and drives the buffer
higher   out       high: the last slot kept its holder
======== ========= ==========================================================

The SAR strobe window is ``sar & conv & !clk_d1 & clk_end`` (one ``and4``), so the SAR pair
decides only the eight bits that the controller reads and never on the reset ``top`` and
``top_ref`` before the DAC samples.

======================================= ==================================
Event in a capture slot, ss_cold         After the ``clk`` edge
======================================= ==================================
non-holder's ``track`` low (aperture)    0.3 ns at most, equal for both edges
``cmp_clk`` rises                        0.6 ns
decision valid for 1 mV                  2.5 ns at most
``sel_a`` and ``higher`` updated         3.5 ns at most; without ``valid``
                                         the holder is kept
non-holder's ``track`` high again        after the update, until the next edge
``cmp_clk`` falls                        after the update
======================================= ==================================

``sel_a`` becomes ``not out`` when ``valid`` is high (the lower branch holds).
``higher`` is high when the slot kept its holder, so the new sample was not
lower than the held minimum. ``higher`` stays stable from its update until the
next slot's update, so the controller reads it on the next ``clk`` edge.

buffer
------

``.subckt buffer in fb out vbn enable vdd vss``

Two-stage Miller amplifier: NMOS input pair of 16/2 um, PMOS mirror, PMOS
common-source output stage, ``cap_cmim`` Miller capacitor with an ``rppd`` nulling
resistor. The top connects ``fb`` to ``out`` (unity gain); the loop bench breaks
it there. It follows the holder through capture with unity gain near 20 MHz, so
that it lags a 60 mA droop by a few mV at its minimum. A buffer that lags far
behind leaves its input device cut off, and the gate charge that the device takes
while the output catches up comes off the holder.

======== ========= ==========================================================
Port     Direction Description
======== ========= ==========================================================
in       in        non-inverting input (``buf_in``), 0.65 to 0.955 V
fb       in        inverting input
out      out       drives the DAC bottom plates (``ain``)
vbn      in        bias from ``bias``
enable   in        high: on; low: every branch off
======== ========= ==========================================================

dac
---

``.subckt dac ain top top_ref vref sample b7 b6 b5 b4 b3 b2 b1 b0 vdd vss``

256 ``cap_cmim`` units of 2 x 2 um in binary groups (a dummy unit, then 1, 2 ...
128) with bottom-plate switches to ``ain``, ``vss`` and ``vref``, a PMOS top-plate
switch to ``vref``, the floating replica (one capacitor equal to the array, with
an identical reset switch) on ``top_ref``, and ``vref`` decoupling.

======== ========= ==========================================================
Port     Direction Description
======== ========= ==========================================================
ain      in        buffer output, sampled on the bottom plates
top      out       top plate, to the comparator's SAR pair
top_ref  out       replica, to the comparator's SAR pair
vref     in        1.024 V reference
sample   in        high: top and replica at ``vref``, bottom plates on
                   ``ain``; falling edge: top switches open first, then the
                   bottom plates leave ``ain`` for ``vref`` (bit high) or
                   ``vss`` (bit low); the dummy unit goes to ``vss``
b7 .. b0 in        SAR bits, MSB first
======== ========= ==========================================================

bias
----

``.subckt bias enable vbn vdd vss``

Constant-gm current reference with an ``rppd`` resistor, start-up and power-down.

horde_ctrl
----------

``.subckt horde_ctrl clk rst_n enable arm trig higher out droop_done ready timeout
code7 .. code0 cap_en sar sample conv vdd vss``

Synthesised from ``rtl/horde_ctrl.sv`` to kit standard cells by ``make build``. The SAR
register is also the code register, so ``code7 .. code0`` drive the DAC bits. ``arm`` passes a
two-stage synchroniser. ``trig`` is accepted only after it has been sampled low since ``arm``,
and both 1024-cycle limits count from ``arm`` and from the accepted ``trig``.

======== ===========================================================================
State    Outputs
======== ===========================================================================
idle     ``cap_en`` low, ``sar`` low, ``sample`` high; after ``rst_n`` and after ``ready``
capture  ``cap_en`` high; counts higher slots on both ``clk`` edges after ``trig``
handover ``sar`` high one clock before ``cap_en`` falls, so the timing never passes idle
settle   ``sar`` high, ``sample`` high, 8 clocks of buffer settling
convert  ``sample`` low from a falling edge; one bit a cycle, bit set on a rising
         edge, comparator fired on the falling edge, result read on the next
         rising edge (``out`` high clears the bit); ``conv`` high from the rising
         edge that sets bit 7 to the one that reads bit 0
======== ===========================================================================

=========== ========= ======================================================================
Port        Direction Description
=========== ========= ======================================================================
clk         in        capture clock
rst_n       in        asynchronous reset, low active
enable      in        low: idle, flags and code cleared on the next rising edge
arm         in        a rising edge, synchronised, starts a capture from idle
trig        in        droop flag of the DLDO, raised once the rail is 25 mV or more below its
                      1.0 V target
higher      in        the last capture slot kept its holder
out         in        SAR decision, high clears the trial bit
droop_done  out       three successive higher slots after ``trig``; held until the next start
ready       out       conversion done, ``code7 .. code0`` valid
timeout     out       1024 cycles without ``trig`` or without ``droop_done``
code7..0    out       SAR register and result, to the DAC bits
cap_en      out       capture mode
sar         out       hold and SAR mode
sample      out       high: the DAC's bottom plates follow the buffer
conv        out       high over the eight SAR decisions (the ``trial`` register)
=========== ========= ======================================================================

An earlier ``trig`` fails on the first capture after power-up at ss_cold, where ``droop_done``
can rise before the true minimum, because until ``sel_a`` first moves the selected mux side is
not boosted and the first swap pulls the new holder below the rail.

Idle registers have their clocks gated, each by a latch open while ``clk`` is low and an
``and2`` (a latch open while ``clk`` is high and a ``nor2b`` for the falling-edge counters).
``start`` and ``!enable`` enable every gate, so the synchronous clears pass.

===================================== ==================================================
Clock                                 Registers and enable
===================================== ==================================================
``clk``                               ``state``, ``cap_en``, ``sar``, ``arm`` synchroniser
inverted ``clk``                      ``sample``
``gclk_count``                        ``cycles``, ``trig_low``, ``trig_seen``, ``timeout``;
                                      capture, handover and settle
``gclk_conv``                         ``code``, ``bit_index``, ``trial``, ``ready``; last
                                      settle clock and conversion
``gclk_run``, ``gclk_run_fall``       higher-slot counters of each edge and their
                                      ``droop_done`` flags; capture after ``trig``
===================================== ==================================================

The kit's clock-gate cells (``sg13g2_lgcp_1``, ``sg13g2_slgcp_1``) give ``GCLK`` only as a
Liberty ``state_function``, which the co-simulated view cannot model, so the gate is a kit
latch (``sg13g2_dlhq_1``) and a plain gate in both views. The latch has no reset: a reset
term in its enable made Yosys map a latch whose gate is ``nand2(rst_n, clk)``.
