Start-up injector left on at ss_cold
====================================

In the first cut the start-up sense device was 2/0.5 um. At ss_cold it could
not pull the start-up node below the weak pull-up, so the node stayed at
0.65 V and the injector kept adding current to the core (operating point,
ss_cold, rppd length sweep). The sense device is now 10/0.5 um, and the node
sits below 5 mV at every corner once the core runs.
