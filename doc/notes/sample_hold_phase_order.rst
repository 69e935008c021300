Phase order in the dummy bootstrap
==================================

The floating dummy bootstrap uses reset devices whose sources sit on phase
lines, so that they are reverse biased while the plate floats. In the first
version the source line of the bottom reset rose one inverter before its gate
line fell. The reset then drove the bottom plate up to 0.55 V while the dummy
gate was still low, and the dummy's charge PMOS saw 1.6 V gate to source at
ff_hot. With the order fixed, the bottom plate reached the rail before the top
plate met the gate, and the charge PMOS then drained the boost into ``vdd``.

The order that works: the top plate meets the gate first with the bottom plate
held at ground, the bottom reset lets go 0.1 ns later (``release``), and its
source line (``dummy_source``) rises only after that. The window bootstrap fires
from ``held``, so the rail reaches the bottom plate as the reset lets go.
Bottom-plate undershoot at the edges fell from -0.37 V to -0.15 V in the
ff_hot stress transient. The remaining edge excursions are listed in the design
note.
