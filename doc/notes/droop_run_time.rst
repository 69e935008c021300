Droop bench: run time
=====================

A whole-circuit run took 3.3 s of CPU for each simulated ns at tt (100 ns in 326 s), about
55 minutes for a capture and conversion. The controller's gate netlist is 2446 of the 3116
transistors, and every clock edge needs about 300 time points at 10 ps. These changes were
made: ``reltol`` 1e-3 in the droop deck (hold, buffer and rail nodes agreed with 1e-4 within
0.1 mV over the first 100 ns), 8 settle cycles in place of 25 (the buffer settles in 280 ns
at every corner from a 0.3 V step, and it follows the holder through the capture, so the last
step is small), the step 55 ns after ``arm``, a stop at ``ready``, and only measured nodes
saved. KLU failed at the first time point (node ``vref``) and was not used. The first
ss_cold run at 60 mA did not finish within 30 minutes because its operating point had failed
(NaN on every node); with ``rshunt`` set it took 17 minutes in the clean-clone sign-off run,
with eight runs sharing the eight cores, and every tt run took 17 minutes there too. That is
over the 12-minute budget of the plan.

At ss_cold and ff_hot the controller now runs as its gate netlist in ``d_cosim``
(``doc/notes/controller_views.rst``), and a droop run there takes 3 to 4 CPU-minutes
(ss_cold, 60 mA: 3 min 18 s against 14 min 50 s with the kit-cell controller). At tt the
kit-cell controller stays, and a run took 15 to 20 minutes with six to eight runs sharing the
eight cores.

With the gated controller clocks and the ``conv`` gate, a tt run with the kit-cell controller
took 17.7 to 19.2 minutes at 10, 30 and 60 mA (run folders, one run at a time on a shared
machine). Two scratch copies of the tt, 60 mA run folder, timed with ``time``:

========================= ========== =============================================
Change                    User CPU   Figures against the run as it stands
========================= ========== =============================================
none                      17.7 min   code 165, code error 1.02 mV, stored error
                                     0.570 mV, idd 270.5 uA
largest step 2 ns         17.3 min   code error 1.01 mV, stored error 0.576 mV,
(``.tran 2n``)                       idd 270.6 uA
``trtol`` 30              13.1 min   code error 0.34 mV, stored error 0.161 mV,
                                     idd 274.7 uA
========================= ========== =============================================

The clock edges, not the largest step, set the step count. ``trtol`` 30 saved a quarter of
the time but moved the stored error by 0.41 mV, more than the 0.1 mV that the deck's
``reltol`` was held to, so neither change was kept.
