.subckt capture_timing clk cap_en sar conv out valid track_a track_b cmp_clk sel_a higher vdd vss

* delay line
* The strobe tap follows the comparator's slowest decision, 1 mV at 1.0 V
* common mode, plus the kept mux and the register setup. The comparator slows
* more than the chain at ss_cold, so tt sets the margin.
xdly_1 clk_d1 clk vdd vss sg13g2_dlygate4sd1_1
xdly_2 clk_d2 clk_d1 vdd vss sg13g2_dlygate4sd3_1
xdly_3 clk_d3 clk_d2 vdd vss sg13g2_dlygate4sd3_1
xdly_4 clk_d4 clk_d3 vdd vss sg13g2_dlygate4sd3_1
xdly_5 clk_d5 clk_d4 vdd vss sg13g2_dlygate4sd3_1
xdly_6 clk_d6 clk_d5 vdd vss sg13g2_dlygate4sd3_1
xdly_7 clk_d7 clk_d6 vdd vss sg13g2_dlygate4sd3_1
xdly_8 clk_strobe clk_d7 vdd vss sg13g2_dlygate4sd3_1
xdly_9 clk_d9 clk_strobe vdd vss sg13g2_dlygate4sd3_1
xdly_10 clk_end clk_d9 vdd vss sg13g2_dlygate4sd3_1

* slot windows
* the hold window runs from each edge until clk_end follows it, strobe rises at the update
xclk_n clk_n clk vdd vss sg13g2_inv_2

* always-on pass gate, delays clk_p as the inverter delays clk_n
xmpass_n clk_p vdd clk vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ matched to inv_2 into the track gates
xmpass_p clk_p vss clk vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xend_n clk_end_n clk_end vdd vss sg13g2_inv_1
xstrobe_win strobe clk clk_strobe vdd vss sg13g2_xnor2_1
xcmp_win cmp_win clk_d1 clk_end vdd vss sg13g2_xor2_1

* modes
xactive active cap_en sar vdd vss sg13g2_or2_1
* sar wins over cap_en, so the handover from capture to conversion never
* clocks the holder with a SAR-pair decision
xsar_n sar_n sar vdd vss sg13g2_inv_1
xcap_only cap_only cap_en sar_n vdd vss sg13g2_and2_1
xd1_n clk_d1_n clk_d1 vdd vss sg13g2_inv_1

* comparator clock, both edges in capture, falling edges only with sar and conv
* conv is high only over the eight trials, so the SAR pair never decides on
* the reset top and top_ref; it changes after rising edges, away from the window
xsar_win sar_win sar conv clk_d1_n clk_end vdd vss sg13g2_and4_1
xcmp_sel cmp_next sar_win cmp_win cap_only vdd vss sg13g2_mux2_1
xcmp_buf cmp_clk cmp_next vdd vss sg13g2_buf_2
cw_cmp_clk cmp_clk vss 20f

* holder register and slot result
* cap_en only changes shortly after a rising edge, while strobe is low, so
* gating the register clock with it makes no extra edge.
xstrobe_gate reg_clk strobe cap_only vdd vss sg13g2_and2_1
xsel_next sel_next sel_b out valid vdd vss sg13g2_mux2_1
* kept is out xnor sel_b while valid, written as a mux on out, so that it
* settles with sel_next; through an xor2 it missed the strobe setup by 0.1 ns
xkeep_b keep_b valid sel_b vdd vss sg13g2_nand2_1
xkeep_a keep_a valid sel_a_int vdd vss sg13g2_nand2_1
xkept kept keep_b keep_a out vdd vss sg13g2_mux2_1
xsel_reg sel_b sel_a_int reg_clk sel_next active vdd vss sg13g2_dfrbp_1
xhigher_reg higher higher_n reg_clk kept active vdd vss sg13g2_dfrbp_1
xsel_buf sel_a sel_a_int vdd vss sg13g2_buf_2
cw_sel_a sel_a vss 15f
cw_higher higher vss 20f

* track drivers
* One complex gate from clk to track keeps the aperture short. A rising edge
* pulls track down through the clk_p device, a falling one through clk_n. The
* holder's static hold settles two delay cells before the window closes.
xstatic_a static_a cap_en sel_a_int sar vdd vss sg13g2_a21o_1
xstatic_b static_b cap_en sel_b sar vdd vss sg13g2_a21o_1

xmna_s track_a static_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ not timed
xmna_en na_1 cap_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stack of three into 30 fF
xmna_e1 na_2 clk_end_n na_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmna_c1 track_a clk_p na_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmna_e2 na_3 clk_end na_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmna_c2 track_a clk_n na_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpa_s pa_1 static_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ track rise is not timed
xmpa_en track_a cap_en pa_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpa_c1 pa_2 clk_p pa_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpa_e1 pa_2 clk_end_n pa_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpa_c2 track_a clk_n pa_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpa_e2 track_a clk_end pa_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_track_a track_a vss 15f

xmnb_s track_b static_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb_en nb_1 cap_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnb_e1 nb_2 clk_end_n nb_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnb_c1 track_b clk_p nb_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnb_e2 nb_3 clk_end nb_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnb_c2 track_b clk_n nb_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb_s pb_1 static_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb_en track_b cap_en pb_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb_c1 pb_2 clk_p pb_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb_e1 pb_2 clk_end_n pb_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb_c2 track_b clk_n pb_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb_e2 track_b clk_end pb_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_track_b track_b vss 15f
.ends
