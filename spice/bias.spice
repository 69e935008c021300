.subckt bias enable vbn vdd vss
* vbn is the gate of a diode nmos of W/L 1/8 um carrying 2 uA at tt;
* a consumer mirrors it with 1/8 um nmos fingers, 2 uA each

xinv enable_b enable vdd vss sg13g2_inv_1

* beta multiplier core, 4:1 nmos ratio
xn1 n1 n1 vss vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xn2a p1 n1 nr vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xn2b p1 n1 nr vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xn2c p1 n1 nr vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xn2d p1 n1 nr vss sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* long pmos for output resistance, the core has no cascodes
xp1 n1 p1 vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 p1 p1 vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 30 kohm sets 2 uA at tt
xr nr vss vss rppd w=0.5u l=58u

* output branch
xp3 vbn p1 vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn3 vbn vbn vss vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up
* weak pull-up, about 0.2 uA once running
xs1 st enable_b vdd vdd sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* wide, to overcome the pull-up at ss_cold
xs2 st n1 vss vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xs3 p1 st n1 vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* power-down
xd1 p1 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd2 n1 enable_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd3 vbn enable_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd4 st enable_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends bias
