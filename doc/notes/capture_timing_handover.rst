Capture timing: holder clocked during the handover
==================================================

The controller raises ``sar`` one clock before it drops ``cap_en``, so the timing never sees
the idle state (both branches tracking) between capture and conversion. In that clock the
holder register was still clocked by ``cap_en`` alone, and the comparator, already switched to
its SAR pair, compared the top plate with its replica. A decision of that pair could move
``sel_a`` to the branch that does not hold the minimum. The register clock and the
comparator-clock select are now gated by ``cap_en`` and not ``sar``, so ``sar`` wins.
Found by reading the netlist against the controller; no run showed a wrong holder.
