Droop bench: co-simulated operating point at tt on the drawn core
=================================================================

With the falling-edge rows run on the co-simulated controller at tt (``logic_gates`` 0), the
droop bench's operating point failed on the drawn core: dynamic gmin, true gmin and source
stepping failed, then "Transient op failed, timestep too small", NaN on every node, no figure
(``signoff sim signoff/horde.toml droop --corner tt --at istep=0.03 --at dldo_fall=0``, the
case with ``logic_gates`` 0). The same operating point of the commit before the ``conv`` gate
(its controller views built alone and put into the same run deck) failed the same way, so the
gate did not cause it. The kit-cell view at tt and the co-simulated view at ss_cold and ff_hot
converge by dynamic gmin stepping; on the schematic the tt co-simulated point had converged
only by the transient fallback (Operating-point fallback in the droop and start-up benches).

Runs of the operating point alone (``.tran`` to 2 ns, copies of that run deck, one ngspice
thread, user CPU from ``time``):

=========================================== ===========================================
Setting                                     Result
=========================================== ===========================================
``rshunt`` 1e13 (as before)                 fails, 37 s; the commit before the gate, 40 s
``rshunt`` 1e13, ``.nodeset`` rail 1.0 V,   fails, 35 s
``vref`` 1.024 V
``rshunt`` 1e12                             converges directly, 59 s
=========================================== ===========================================

Fix: the droop deck's shunt is 1e12 ohm. A whole copy of the run at ``dldo_fall`` 1 (the row's
case) then reached its operating point by the transient fallback and ran through in 296 s of
CPU: code 210, ``code_error_mv`` 1.76, ``stored_error_mv`` 0.72, ``done_delay_ns`` 40.03,
``sar_strobes`` 8. Over a 1.2 us run, 1 pA a volt on a 3 pF hold node is well under 1 uV.

Not fixed: the tt co-simulated operating point still needs the transient fallback at
``dldo_fall`` 1; its cause is not traced.

Against the same runs with the shunt at 1e13 (``conv`` gate in place: ff_hot, the three steps
and the falling-edge case; ss_cold, 10 and 30 mA; tt, 30 mA, kit-cell view), the shunt of
1e12 moved ``code_error_mv`` by 0.011 mV at most (ff_hot, 60 mA: 0.8472 to 0.8362),
``stored_error_mv`` by 0.008 mV at most and ``idd_avg_ua`` by 1.6 uA at most. At ss_cold,
10 mA, ``droop_done`` came one slot earlier (``done_delay_ns`` 40.26 to 30.21, the rail
minimum at 230.1 ns in both): the first sample after that shallow minimum lies within a
fraction of a millivolt of the held value, and its decision counted it higher with the new
shunt. Both meet the 0 to 60 ns row.
