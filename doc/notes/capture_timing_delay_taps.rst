Capture timing: delay taps in place of the delay line
=====================================================

capture_timing's delay line, one ``dlygate4sd1`` and nine ``dlygate4sd3`` in series, about
forty inverting stages, was found to cost time steps on every clock edge ("Hold bench: time
step", run time) and to leave the whole circuit's operating point undefined at ss_cold ("Rail
shape bench: DC state of the whole circuit"). A line of parallel taps was tried in its place
and not kept.

The line alone
--------------

A scratch deck with the ten cells and their loads (kit cells from their SPICE netlists) (the strobe ``xnor2``, the window ``xor2``
and three ``inv_1``), driven from a pulse through an ``sg13g2_buf_4``, with ideal supplies and
nothing else, finds no operating point at ss, 1.14 V, -40 C ("Transient op failed, timestep
too small"); at tt and ff_hot it converges. The depth alone is not the cause: the ten cells
with no load, forty ``inv_1`` or ten ``buf_1`` in a row all converge there by dynamic gmin
stepping. What fails is a gate that takes both ``clk`` and a deep tap. With the loads removed
and one two-input gate added:

=========================================== ========================
Gate and inputs                             Operating point, ss_cold
=========================================== ========================
``xnor2`` of ``clk`` and tap 1 or tap 2     dynamic gmin stepping
``xnor2`` of ``clk`` and tap 5              fails
``xnor2``, ``xor2`` or ``nand2`` of         fails
``clk`` and tap 8 (the strobe window)
``xnor2`` of ``vss`` and tap 8              dynamic gmin stepping
``xnor2`` of ``clk`` and ``vss``            dynamic gmin stepping
=========================================== ========================

Every window of the block is such a gate (``clk`` with tap 8, tap 1 with tap 10): ``clk``
reaches one gate through two paths of very different depth. The taps below reach their gates
through paths of nearly equal depth, and with them ss_cold converged. Why gmin stepping fails
on such a pair of paths is not traced. Started from zero (``uic``) at ss_cold the line
gives, from ``clk`` at half swing, rise / fall:

======== =============== =============== ===============
Corner   tap 1 (ns)      strobe (ns)     end (ns)
======== =============== =============== ===============
tt       0.15 / 0.17     2.59 / 2.69     3.33 / 3.45
ss_cold  0.17 / 0.19     2.88 / 3.09     3.71 / 3.98
ff_hot   0.12 / 0.13     2.35 / 2.39     3.03 / 3.08
======== =============== =============== ===============

The taps tried
--------------

Tap 1 kept its ``dlygate4sd1`` from ``clk``. The strobe and end taps each left ``clk``
through one slow inverter (NMOS 0.3/0.5 um, PMOS 1.2/0.5 um) into a load of two gate
capacitors (NMOS to ``vss`` and PMOS to ``vdd``, 3.6 um square for the strobe, 4.2 um for the
end), then an ``inv_1`` and a ``buf_1``: four stages in place of up to forty. In the same
scratch deck, with 3.5 and 4.1 um loads, the strobe tap came at 2.48 / 2.61 ns (tt), 2.88 /
2.80 ns (ss_cold) and 2.50 / 2.46 ns (ff_hot); a MIM load (118 and 160 fF) added its own 10 %
corner and gave 1.98 ns at ff_hot, and 0.15 um slow NMOS devices parted rise from fall by
0.4 ns at ss_cold, so neither was kept. Runs on the tree of 0ca4c67 with the taps, ``signoff
sim``, extracted sample_hold and comparator; unless a row says otherwise, the taps had the
gate loads and the ``buf_1``, and the decks their own ``rshunt`` (1e13, the droop deck 1e12):

=================================================== ================================================
Run                                                 Result
=================================================== ================================================
rail_shape, default rail, ss_cold                   operating point by dynamic gmin stepping with
                                                    MIM loads at 1e13 and gate loads at 1e12 (it
                                                    fails with the line); code error 12.95 mV, as
                                                    with the line
rail_shape, tt co-simulated                         fails at ``rshunt`` 1e13 (MIM loads); at 1e12
                                                    dynamic gmin (MIM) or source stepping (gate
                                                    loads)
droop, tt, 60 mA, kit-cell controller               operating point fails at 1e12 (both loads) and
                                                    at 1e13 with the ``buf_1``; converges at 1e13
                                                    without it (operating point alone)
droop, ss_cold, 60 mA, without ``buf_1``            timestep too small at 412.95 ns
droop, ss_cold, 60 mA falling edge, without         timestep too small at 542.3 ns
``buf_1``
rail_shape, ff_hot, MIM loads                       timestep too small at 61.73 ns
droop, ss_cold, 10 mA                               timestep too small at 72.58 ns
droop, ss_cold, 30 and 60 mA                        through; 60 mA code error 3.12 mV against 0.83
                                                    with the line (one code lower, converter part
                                                    -2.81 against +1.15 mV), supply current 192
                                                    against 175 uA
droop, ff_hot, 60 mA, without ``buf_1``             through; code error 0.86 mV, stored error
                                                    0.93 mV, ``droop_done`` 40.1 ns, 334 uA
hold, ss_cold, 125 C, 0.955 V                       drift 0.504 mV (0.514 with MIM loads)
hold, ss_cold, 85 C, 0.65 V                         drift 0.016 to 0.024 mV; 153 CPU-s against
                                                    177 with the line, 25,027 Newton iterations
                                                    against 33,134, 3,871 time points against 5,431
                                                    (one run each, the machine more loaded for the
                                                    first)
capture_hold, ff_hot, 0.955 V                       drift 0.344 mV (CI of d9ab14d: 0.275);
                                                    12.8 minutes against 11.3, 14,215 time points
                                                    against 18,570
slot, ss_cold                                       ``slot_errors`` 6, ``bias_errors`` 2,
                                                    ``update_ns`` 3.76
=================================================== ================================================

Every stop came while the comparator regenerated. In the 10 mA case the step grew from 0.07
to 0.21 ns through the regeneration, the step to 72.58 ns was taken with ``set`` moving
0.33 V, and from there no step converged down to 6.25e-22 s. The same copy of the run folder
(``signoff sim``, extracted sample_hold and comparator), one change at a time: ideal capacitors in place of the gate loads stop at 92.6 ns; ``trtol``
3 and ``itl4`` 40 stop at the same 72.58 ns; a largest step of 0.1 ns, ``trtol`` 1 (530
CPU-s) and ``rshunt`` 1e12 run through. Run side by side on an otherwise quiet machine, the
case with the taps and a largest step of 0.1 ns took 276 CPU-s and the same case with the
line (its clean-clone CI run folder of d9ab14d) 309 CPU-s. With the line, some stage of it
switched through the first five nanoseconds of every slot and held the step near 0.1 ns
across the decision, which is also why the line cost time.

Reading
-------

The taps gave the operating point at ss_cold that the line cannot, but saved only about a
quarter of the hold bench's iterations and none of the capture-hold bench's time, moved the
ss_cold conversion by a code, raised ``slot_errors`` at ss_cold and, with the decks' step
control, let runs stop inside the comparator's regeneration. A largest step of 0.1 ns keeps
them running at nine tenths of the line's cost. The line stays. Why no step converges after a long
step through the regeneration is not traced; it is the same kind of stop as in "Conversion
stops in ngspice".

The hold deck with ``reltol`` 1e-3 (as the droop deck) in place of 1e-4, on the copy of the
ss_cold, 85 C, 0.65 V hold run folder with the taps above (extracted sample_hold and
comparator): 113 CPU-s against 153, drift 3.77 mV against 0.024 (3.51 mV of it in the
conversion). The hold deck keeps 1e-4.
