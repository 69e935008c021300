.subckt buffer in fb out vbn enable vdd vss

* power-down
xinv enable_b enable vdd vss sg13g2_inv_1
xen_pass vbn enable nb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen_bias nb enable_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen_gate n1 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input stage
* tail, two bias fingers
xtail tail nb vss vss sg13_lv_nmos w=2u l=8u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
* narrow long fingers: Vgs near 0.45 V at ss_cold keeps the pair saturated at 0.955 V
xin_fb nm fb tail vss sg13_lv_nmos w=4u l=8u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u
xin_in n1 in tail vss sg13_lv_nmos w=4u l=8u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u
* mirror, 1/50 of the output device
xload_d nm nm vdd vdd sg13_lv_pmos w=15u l=1u ng=3 ad=3.4p as=3.4p pd=21.36u ps=21.36u
xload n1 nm vdd vdd sg13_lv_pmos w=15u l=1u ng=3 ad=3.4p as=3.4p pd=21.36u ps=21.36u

* output stage
* 5 um fingers, wide fingers raise the pmos threshold in the kit model
xout out n1 vdd vdd sg13_lv_pmos w=750u l=1u ng=150 ad=127.5p as=129.2p pd=801u ps=811.7u
* 45 bias fingers, about 100 uA
xsink out nb vss vss sg13_lv_nmos w=45u l=8u ng=45 ad=7.82p as=7.82p pd=61.64u ps=61.64u

* compensation
* about 1 kohm, above 1/gm of the output device so the zero is in the left half-plane
xrz n1 nz vss rppd w=1u l=4u
* 0.6 pF, unity gain near 3.5 MHz into the array
xcc nz out cap_cmim w=20u l=20u
.ends buffer
