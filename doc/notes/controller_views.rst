Controller views
================

``make build`` writes two views of ``horde_ctrl`` into the one subcircuit ``horde_ctrl`` of
``build/horde_ctrl.spice``. The corner parameter ``logic_gates`` chooses between them inside
the subcircuit; signoff hands it to every deck as a ``.param``.

.. list-table::
   :header-rows: 1

   * - ``logic_gates``
     - view
     - corners (locked)
   * - 1
     - mapped gate netlist as kit standard cells, 2446 transistors
     - tt
   * - 0
     - the same gate netlist in ngspice's ``d_cosim`` under Icarus, kit cells on the outputs
     - ss_cold, ff_hot

Both views have the port order of ``CTRL_PORTS`` in the Makefile, then ``vdd vss``.

Build
-----

.. list-table::
   :header-rows: 1

   * - step
     - tool
     - product
   * - synthesis and mapping to the typical Liberty
     - ``rtl/synth.tcl`` (Yosys)
     - ``build/horde_ctrl.json``
   * - functional model of that mapped netlist: ``read_liberty -ignore_miss_func`` (not
       ``-lib``) of the typical Liberty, ``read_json``, ``hierarchy -check -top``, ``flatten``,
       ``write_verilog -noattr``
     - ``rtl/synth.tcl`` (Yosys)
     - ``build/horde_ctrl_func.v``
   * - both views, pin loads, edges, Verilog wrapper with ``timescale 1ns/1ps``
     - ``scripts/ctrl_views.py`` (with ``gates_to_spice.py`` and ``liberty.py``)
     - ``build/horde_ctrl.spice``, ``build/horde_ctrl_gates.v``
   * - compiled model for ``d_cosim``
     - ``iverilog -g2012 -s horde_ctrl_cosim``
     - ``build/horde_ctrl_gates.vvp``

The kit's cell Verilog carries specify blocks that Icarus refuses, hence the Liberty-derived
model. ``sg13g2_lgcp_1`` has an output without a function, so ``read_liberty`` needs
``-ignore_miss_func``; ``ctrl_views.py`` fails the build if a cell in use has such an output,
if an output port is driven by no cell, or if a cell or pin load is missing from the Liberty.

The wrapper ``horde_ctrl_cosim`` has one input vector ``din[6:0]`` and one output vector
``dout[13:0]``. The first net of each bridge list is the top bit, so ``clk`` is ``din[6]``,
``out`` is ``din[0]``, ``droop_done`` is ``dout[13]`` and ``sample`` is ``dout[0]``. The
unit test ``test_cosim_view_runs_in_ngspice`` runs a two-flip-flop case through ngspice and
``d_cosim`` and fails on a swapped input or output bit.

Co-simulated view
-----------------

Pin loads, the summed input pin capacitance (``capacitance`` of the typical Liberty) of every
cell pin on each input port, are plain SPICE capacitors to ``vss``, as for the estimated wire
loads (run of ``make build`` with the gated clocks and ``conv``):

.. list-table::
   :header-rows: 1

   * - input
     - load (fF)
     - pins
   * - ``clk``
     - 52.0
     - ``CLK`` of 10 ``dfrbpq_1``; ``A`` of 4 ``inv_1`` (3 clock-gate latches, ``sample``);
       ``A`` of 3 ``and2_1`` and 1 ``nor2b_1`` (gated clocks); ``GATE`` of 1 ``dlhq_1``
   * - ``rst_n``
     - 218.7
     - ``RESET_B`` of the 43 ``dfrbpq_1``
   * - ``enable``
     - 31.82
     - 11 gate inputs
   * - ``arm``
     - 1.42
     - ``D`` of the first synchroniser stage
   * - ``trig``
     - 8.737
     - ``inv_1.A``, ``nand3b_1.C``, ``nand3_1.A``
   * - ``higher``
     - 3.029
     - ``nand4_1.C``
   * - ``out``
     - 17.67
     - 6 gate inputs

Before the gated clocks ``clk`` carried 119.5 fF (``CLK`` of 39 ``dfrbpq_1`` and 4 ``inv_1``);
the runs below were made then.

Bridges and model:

.. list-table::
   :header-rows: 1

   * - part
     - setting
     - reason
   * - ``adc_bridge`` on every input
     - ``in_low = in_high = vdd/2``, rise and fall delay 1 ps
     - threshold at half supply; the default delay is 1 ns
   * - ``d_cosim``
     - ``simulation="ivlng"``, ``delay`` 10 ps
     - the default ``delay`` of 1 ns moves every output
   * - ``dac_bridge`` on every output
     - ``out_low`` 0, ``out_high = vdd``, ``out_undef`` 0, ``t_rise`` 33.18 ps,
       ``t_fall`` 29.89 ps
     - full-swing ramps of ``sg13g2_buf_1`` driving another ``sg13g2_buf_1`` input (20-80 %
       transitions 19.9 and 17.9 ps from the typical Liberty, input slew iterated to its fixed
       point, divided by 0.6)
   * - ``sg13g2_buf_1`` on every output low in reset, ``sg13g2_inv_1`` on ``sample``
     - powered from the subcircuit's ``vdd`` and ``vss``
     - the analog blocks see kit-cell edges and drive, and the output is no ideal source
   * - ``.option xtrtol=7``
     - outside the subcircuit
     - ngspice drops ``trtol`` from 7 to 1 for the whole circuit once any XSPICE device is
       present; 7 keeps the analog blocks on the step control of the kit-cell view

``d_cosim``'s outputs are 0 at the operating point and take their reset values only after
the first time step. ``ctrl_views.py`` therefore runs the gate model in Icarus with ``rst_n``
low (other inputs all 0, then all 1; an output that differs or is x fails the build); an
output that is high in reset, here ``sample`` alone, leaves the wrapper inverted
(``dout[0] = ~sample``) and passes a kit inverter, so it is high at the operating point as
the kit-cell view's is.

The co-simulated view has no gate delays beyond the 10 ps model delay and one buffer, and it
draws no supply current of its own beyond the output buffers, so ``idd_avg_ua`` is only valid
under the kit-cell view (the supply-current row is at tt, where ``logic_gates`` is 1).

Selection and paths
-------------------

The views stand between ``.if (1==logic_gates)``, ``.else`` and ``.endif``. The name is
written after ``==`` because signoff checks that a deck uses a parameter set with ``--at``
by scanning for it in braces, quotes or after ``=``; with ``(logic_gates == 1)`` the check
``signoff sim ... --at logic_gates=1`` fails with "never uses {logic_gates}". ngspice also
expands the branch that ``.if`` leaves out, so both branches must name subcircuits that exist.

The model reads ``sim_args=["$ROOT/build/horde_ctrl_gates.vvp"]``. signoff replaces
``$ROOT`` with the project's root in every file that a deck includes, and for a ``.model`` line
with ``ivlng`` it links that file into the run folder as ``cosimN`` and passes ``./cosimN``,
since ngspice lowers the case of the path. The ``.vvp`` is a build product, so a fresh clone
needs ``make build`` before ``signoff sim`` or ``signoff run``, as for the kit-cell view.

Comparing the views
-------------------

``make views CORNER=ss_cold`` runs the 60 mA droop case with ``--at logic_gates=1,0``: one
run with each view at the corner, without touching the locked file, two at a time
(``VIEWS_JOBS``), logs under ``build/signoff/views-CORNER``. ``--at`` puts its value in place
of the corner's own ``.param``.

Present circuit, 60 mA step, ``make views`` at each corner (``VIEWS_JOBS=2``, ss_cold and
ff_hot at once, then tt), droop bench on the schematic, after the bench DLDO's ``.nodeset``
(``doc/notes/operating_point_fallback.rst``). Run time is wall time from the run folders,
four runs sharing eight cores with other work, so somewhat above CPU time.

.. list-table::
   :header-rows: 1

   * - corner
     - ``code``, kit cells / d_cosim
     - ``code_error_mv``
     - ``stored_error_mv``
     - ``done_delay_ns``
     - ``idd_avg_ua``
     - minutes
   * - tt
     - 164 / 164
     - 3.06 / 3.04
     - 0.51 / 0.47
     - 40.44 / 40.19
     - 268.7 / 220.8
     - 20.7 / 5.8
   * - ss_cold
     - 165 / 165
     - 0.75 / 0.78
     - 0.29 / 0.30
     - 40.65 / 40.27
     - 208.3 / 166.1
     - 22.4 / 5.1
   * - ff_hot
     - 164 / 165
     - 3.14 / 0.86
     - 0.80 / 0.83
     - 40.32 / 40.15
     - 351.4 / 290.9
     - 21.6 / 5.0

The stored error agrees within 0.04 mV at every corner and ``droop_done`` within 0.4 ns
(the co-simulated view lacks the gate delays). The codes agree at tt and ss_cold; at ff_hot
they differ by one: ``conversion_error_mv`` is -2.36 mV with kit cells and +1.68 mV
co-simulated with the held value equal within 0.04 mV, so the conversion, not the capture,
moves. The co-simulated view draws no controller current (42 to 61 uA here). The tt
co-simulated run still reached its operating point by the transient fallback; CI runs tt with
kit cells only.

Earlier runs, before the present comparator, buffer and bench DLDO:

Droop bench, schematic, one ngspice thread each, CPU time from ``time`` (user) around
``signoff sim``. The kit-cell run at ss_cold was made before the co-simulated view existed
(same gate netlist, same bench). The 60 mA figures are withheld at ss_cold (droop under 330
mV on the bench rail); the ss_cold numbers are the deck's own lines.

60 mA step (``--at istep=0.06``), ss_cold:

.. list-table::
   :header-rows: 1

   * - figure
     - kit cells
     - d_cosim
   * - CPU time
     - 14 min 50 s
     - 3 min 18 s
   * - ``code``
     - 166
     - 167
   * - ``rail_min_v``
     - 0.66897
     - 0.67026
   * - ``held_v``
     - 0.66752
     - 0.66881
   * - held minus rail minimum (mV)
     - -1.45
     - -1.45
   * - ``tmin`` (ns)
     - 230.75
     - 230.71
   * - ``tdone`` (ns)
     - 270.81
     - 270.41
   * - done delay (ns)
     - 40.06
     - 39.70
   * - ``tready`` (ns)
     - 650.68
     - 650.42
   * - ``iavg`` (uA)
     - 172.7
     - 130.2

30 mA step (``--at istep=0.03``), tt (``--at logic_gates=0`` for the co-simulated run):

.. list-table::
   :header-rows: 1

   * - figure
     - kit cells
     - d_cosim
   * - CPU time
     - 15 min 27 s
     - 3 min 37 s
   * - ``code``
     - 212
     - 213
   * - ``code_error_mv``
     - 0.6031
     - 3.8491
   * - ``stored_error_mv``
     - 1.9239
     - 1.8276
   * - ``done_delay_ns``
     - 40.301
     - 40.055
   * - ``idd_avg_ua``
     - 221.15
     - 174.55
   * - ``rail_min_v``
     - 0.85060
     - 0.85015
   * - ``held_v`` (half)
     - 0.84868 (A)
     - 0.84832 (B)

The kit-cell figures at tt are those of the last clean run before the second view (code error
0.60 mV, stored error 1.92 mV, done delay 40.3 ns, 221 uA), so the ``.if`` leaves the kit-cell
view unchanged; its log has no XSPICE device.

At tt the two runs hold the minimum on different halves: the toggle flip-flop of
``capture_timing`` has no reset, and its start state follows the operating-point solver
(dynamic gmin stepping with kit cells, source stepping with ``d_cosim``; ``xtiming.swap`` 1.2
against 0 V). The conversions then see different hold capacitors and mux paths, and the held
value 0.84832 V, 3.7 mV under the 212/213 boundary of 0.852 V, converts to 213 where 0.84868 V
(3.3 mV under) converts to 212 with kit cells. At ss_cold both operating points start the
toggle low and both runs hold on A.

60 mA step, ff_hot, ``make views CORNER=ff_hot VIEWS_JOBS=1`` (both runs 17 min 53 s of
wall time together; figures withheld, droop over 350 mV; ``make`` exits 1 because the rows
are not measured):

.. list-table::
   :header-rows: 1

   * - figure
     - kit cells
     - d_cosim
   * - ``code``
     - 158
     - 159
   * - ``rail_min_v``
     - 0.64149
     - 0.63908
   * - ``held_v`` (half)
     - 0.63884 (B)
     - 0.63646 (B)
   * - done delay (ns)
     - 40.14
     - 39.95
   * - ``tready`` (ns)
     - 650.38
     - 650.31
   * - ``iavg`` (uA)
     - 285.7
     - 226.1

Controller alone, tt, 650 ns of random ``higher``, ``out`` and ``trig`` (changed 5 ns before
each rising edge), ``arm`` every 800 ns, inputs through kit buffers, outputs unloaded, a
hand-run deck outside the repository: both views gave the same 21 output edges in the same
order, the co-simulated ones 0.15 ns earlier on average and 0.30 ns at most. CPU time 6 min
46 s with kit cells, 8.5 s with ``d_cosim``.

The stored error agrees within 0.1 mV. The rail minimum moves by 1.3 mV between the views at
ss_cold: the bench DLDO's flag flip-flop sits on the loaded ``clk``, whose edge differs
between transistor gates and a plain 119.5 fF, and the rail minimum follows it (before the
reset fix below, the co-simulated run with ``trtol`` 1 and with 7 gave 0.66969 and 0.67160 V,
so the step control alone moves it by 1.9 mV). The code follows the held value in both views
(the 166/167 boundary is 0.668 V at ``vref`` 1.024 V). ``droop_done`` comes 0.4 ns earlier
with the co-simulated view, which lacks the flip-flop and gate delays. The controller's own
supply current, 42 uA at ss_cold, is missing from the co-simulated view.

Timestep too small at ss_cold, 10 mA
------------------------------------

Droop bench, schematic, ``--at istep=0.01 --at dldo_fall=0``, co-simulated view, with the
comparator of ``cf0ff45`` (before its resizing for offset) and the buffer of ``4d5d25d``
(12 uA first stage, 0.25 pF Miller capacitor): "TRAN: Timestep too small; time =
1.41597e-07, timestep = 6.25e-22: cause unrecorded", after 57 s of CPU. With the same
comparator and the buffer of ``5fa4299`` (16/2 um pair, 0.43 pF), the run finishes.

State at the stop, from a copy of ``run.sp`` stopped at 142 ns with the controller's ports,
the comparator's internal nodes and the bridges' digital nodes (``eprint``) saved:

.. list-table::
   :header-rows: 1

   * - part
     - state
   * - controller inputs
     - ``clk`` 0, ``rst_n`` 1.14, ``enable`` 1.14, ``arm`` 0, ``trig`` 0, ``higher`` 0,
       ``out`` 1.14 V; none within 0.5 V of the 0.57 V threshold
   * - bridge events
     - last input event 140.287 ns (``clk`` falls), 1.3 ns before the stop; last output
       event 50.35 ns (``cap_en``)
   * - comparator
     - capture decision: ``cmp_clk`` high since about 141.0 ns, ``lat_p`` 0.75 and
       ``lat_n`` 0.35 V splitting, ``clear`` rising through 0.31 V, ``out`` not yet moved;
       ``hold_a`` 0.9539, ``hold_b`` 0.9584 V
   * - step
     - last accepted step 62.8 ps, then cut by 8 down to ``delmin`` (5e-21 s, 1e-11 of
       ``tmax``): Newton does not converge at any step, so it is no truncation-error stop

Probes on that copy, each run to 142 ns:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - ``.option itl4=60`` (ngspice raises any value under 100 to 100)
     - same stop
   * - ``.option convstep=100 convabsstep=100``: XSPICE's limit on the bridges' analog
       inputs (0.1 V or 25 % a Newton iteration) lifted
     - same stop, now "trouble with node vref"; a 10 pF node that cannot move in 5e-21 s,
       so the whole solution is failing to converge, and "cause unrecorded" came from the
       input limit, which counts a non-convergence without naming a node
   * - 1 Tohm from ``src_a``, ``src_b``, ``drain_bp``, ``drain_bn`` of the comparator to
       ``vss``
     - same stop, same time grid
   * - ``trtol`` 1 (no ``xtrtol``), ``tmax`` 0.45 ns, or the kit-cell view
     - runs past 142 ns; each moves the time points

Whole runs with the comparator of ``cf0ff45``, co-simulated view unless stated, one thread, CPU time from
``time`` (user):

.. list-table::
   :header-rows: 1

   * - corner, step, buffer
     - CPU
     - ``code``
     - ``code_error_mv``
     - ``stored_error_mv``
     - ``done_delay_ns``
     - ``rail_min_v``
     - ``held_v``
   * - ss_cold, 10 mA, ``4d5d25d`` (hand-run copy)
     - 57 s
     - stopped at 141.6 ns
     -
     -
     -
     -
     -
   * - ss_cold, 10 mA, ``4d5d25d``, ``trtol`` 1 (hand-run copy)
     - 5 min 57 s
     - 237
     - 2.658
     - 0.3773
     - 30.267
     - 0.94734
     - 0.94772
   * - ss_cold, 10 mA, ``4d5d25d``, kit-cell view (hand-run copy)
     - 15 min 49 s
     - 236
     - 1.4119
     - 0.3811
     - 30.675
     - 0.94741
     - 0.94779
   * - ss_cold, 10 mA, ``5fa4299``
     - 3 min 1 s
     - 237
     - 2.6004
     - 0.589
     - 40.312
     - 0.9474
     - 0.94681
   * - ff_hot, 10 mA, ``5fa4299``
     - 4 min 6 s
     - 237
     - 2.455
     - 1.5645
     - 40.180
     - 0.94754
     - 0.94598
   * - ss_cold, 30 mA, ``5fa4299``
     - 3 min 50 s
     - 211
     - 3.833
     - 0.4302
     - 40.353
     - 0.84217
     - 0.84174

The co-simulated view is idle at the stop: no bridge threshold, hysteresis, edge, delay or
event order is involved, and nothing in ``ctrl_views.py`` changes for it. The stop is a
Newton failure of the analog circuit during the capture decision of that comparator at
ss_cold; the view's only part in it is the time grid that it yields. ``.option xtrtol=7``
stays: the kit-cell view runs on the same ``trtol``.

Failures met
------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
     - run
   * - co-simulated run took 6 min 15 s of CPU at ss_cold, 60 mA
     - ngspice sets ``trtol`` to 1 for the whole circuit once an XSPICE device is present
     - ``.option xtrtol=7`` in ``build/horde_ctrl.spice``: 3 min 48 s
     - droop, ss_cold, ``istep=0.06``, schematic
   * - operating point failed at tt (gmin and source stepping, then "Transient op failed,
       timestep too small", NaN on every node)
     - ``d_cosim``'s outputs are 0 at the operating point, so ``sample`` was low while the
       kit-cell view holds it high in reset; the DAC's top-plate switches to ``vref`` were off and ``top``, ``top_ref`` floated
     - outputs high in reset leave the model inverted through ``sg13g2_inv_1``; the
       operating point then converges by source stepping
     - droop, tt, ``istep=0.03``, ``logic_gates=0``, schematic
   * - droop stopped at ss_cold, 10 mA: "Timestep too small ... cause unrecorded" at
       141.6 ns
     - Newton failure in the capture decision of the comparator of ``cf0ff45`` with the
       buffer of ``4d5d25d``; the view idle (see above)
     - none in the view; with the buffer of ``5fa4299`` the run finishes
     - droop, ss_cold, ``istep=0.01``, ``dldo_fall=0``, schematic
