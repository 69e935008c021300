.subckt buffer in fb out vbn enable vdd vss

* power-down
xinv enable_b enable vdd vss sg13g2_inv_1
xen_pass vbn enable nb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen_bias nb enable_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen_gate n1 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input stage
* tail, six bias fingers, 12 uA
* The buffer follows the holder through capture. Slower, it fell 120 to 170 mV
* behind a 60 mA droop, and the charge that its input gate took while catching
* up came off the holder (3.9 mV).
xtail tail nb vss vss sg13_lv_nmos w=6u l=8u ng=6 ad=1.02p as=1.36p pd=8.04u ps=10.72u
* 32 um2 for 1 mV pair sigma, wide so that the mirror's mismatch counts less;
* tail 0.3 V above ground at 0.65 V, ss_cold
xin_fb nm fb tail vss sg13_lv_nmos w=16u l=2u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
xin_in n1 in tail vss sg13_lv_nmos w=16u l=2u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* mirror, 1/20 of the output device in the same 5/0.5 um fingers
xload_d nm nm vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
xload n1 nm vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* output stage
* 5 um fingers, wide fingers raise the pmos threshold in the kit model
* short, so its gate keeps the second pole near 60 MHz
xout out n1 vdd vdd sg13_lv_pmos w=800u l=0.5u ng=160 ad=136p as=137.7p pd=854.4u ps=865.08u
* 60 bias fingers, about 120 uA
xsink out nb vss vss sg13_lv_nmos w=60u l=8u ng=60 ad=10.2p as=10.54p pd=80.4u ps=83.08u

* compensation
* about 2 kohm, above 1/gm of the output device so the zero is in the left half-plane
xrz n1 nz vss rppd w=1u l=8u
* 0.43 pF, unity gain near 20 MHz into the array
xcc nz out cap_cmim w=17u l=17u
.ends buffer
