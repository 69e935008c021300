.subckt sample_hold rail hold_a hold_b buf_in track_a track_b sel_a vdd vss

* branch a phase signals
xinv_held_a held_a track_a vdd vss sg13g2_inv_4
xinv_trk_a trk_a held_a vdd vss sg13g2_inv_2
xdly_held_a held_late_a held_a vdd vss sg13g2_dlygate4sd1_1
xinv_don_a dummy_on_a trk_a vdd vss sg13g2_inv_1
xinv_doff_a dummy_off_a dummy_on_a vdd vss sg13g2_inv_1
xinv_dlate_a dummy_on_late_a dummy_off_a vdd vss sg13g2_inv_1
xor_dpull_a dummy_pullup_off_a dummy_on_a dummy_on_late_a vdd vss sg13g2_or2_1
xdly_rel_a release_a trk_a vdd vss sg13g2_dlygate4sd1_1
xnor_dsrc_a dummy_source_a trk_a release_a vdd vss sg13g2_nor2_1
xdly_win_a window_end_a trk_a vdd vss sg13g2_dlygate4sd3_1
xand_win_a window_a held_a window_end_a vdd vss sg13g2_and2_1
xinv_win_a window_n_a window_a vdd vss sg13g2_inv_1

* branch a switch
xmn_sw_a rail gate_a hold_a vss sg13_lv_nmos w=5.5u l=0.13u ad=1.87p as=1.87p pd=11.68u ps=11.68u $ 0.7 ns into 3 pF at ss_cold
xmp_sw_a rail held_a hold_a vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two squares, low hot leakage
xmn_dm_a hold_a dgate_a hold_a vss sg13_lv_nmos w=2.75u l=0.13u ad=0.935p as=0.935p pd=6.18u ps=6.18u $ half of the switch
xmp_dm_a hold_a trk_a hold_a vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of the switch

* branch a hold capacitor
xch1_a hold_a vss cap_cmim w=25.8u l=25.8u $ 1 pF each, 3 pF against the hot leakage
xch2_a hold_a vss cap_cmim w=25.8u l=25.8u
xch3_a hold_a vss cap_cmim w=25.8u l=25.8u

* branch a switch bootstrap
xcb_a top_a bottom_a cap_cmim w=17u l=17u $ ten times the gate load with its wiring, tracks in 6.5 ns at ss_cold
xmp_ct_a top_a gate_a vdd top_a sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ recharges in the shortest hold
xmp_tg_a gate_a pass_a top_a top_a sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ gate up in 0.3 ns at ss_cold
xmn_ind_a rail gate_a bottom_a vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ bottom plate to the rail in 20 ps
xmn_cb_a bottom_a held_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets the bottom early in the hold
xmn_cbl_a bottom_a held_late_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the bottom while the top discharges into the gate
xmn_px_a pass_a track_a bottom_a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pass gate control, from track for speed
xmp_px_a pass_a track_a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as above
xmn_pc_a gate_a vdd casc_a vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sets the aperture with the pull-down
xmn_pl_a casc_a held_a vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as the cascode

* branch a dummy bootstrap
* The bottom plate meets the rail only while window is high, then floats, so the
* dummy gate keeps the sampled rail plus vdd and no later rail movement.
* Its off devices have their sources on phase lines that are high while it floats,
* to keep the hot leakage of the floating plate low, so each gate line must fall
* before its source line rises.
xcd_a dtop_a dbottom_a cap_cmim w=10u l=10u $ boost ratio near the switch's with its wiring
xmp_ctd_a dtop_a dgate_a vdd dtop_a sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, leaks the floating top least
xmp_tgd_a dgate_a dpass_a dtop_a dtop_a sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ dummy on within 0.45 ns at ss_cold
xmn_indd_a rail fgate_a dbottom_a vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ bottom plate and its 18 fF of wiring to the rail within the window
xmn_cbd_a dbottom_a release_a dummy_source_a vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds the bottom while the top charges the gate
xmn_pxd_a dpass_a dummy_on_a dbottom_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ control only
xmp_pxd_a dpass_a dummy_pullup_off_a dummy_off_a vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pcd_a dgate_a vdd dcasc_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ turn-off speed is not needed
xmn_pld_a dcasc_a trk_a dummy_source_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* branch a window bootstrap
xcf_a ftop_a fbottom_a cap_cmim w=8u l=8u $ five times its load with 18 fF of wiring
xmp_ctf_a ftop_a fgate_a vdd ftop_a sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ window devices near minimum
xmp_tgf_a fgate_a fpass_a ftop_a ftop_a sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fgate up early in the 0.45 ns window
xmn_indf_a rail fgate_a fbottom_a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bottom plate to the rail early in the window
xmn_cbf_a fbottom_a window_n_a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_cbfl_a fbottom_a release_a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pxf_a fpass_a window_a fbottom_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_pxf_a fpass_a window_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pcf_a fgate_a vdd fcasc_a vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_plf_a fcasc_a window_n_a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* branch b phase signals
xinv_held_b held_b track_b vdd vss sg13g2_inv_4
xinv_trk_b trk_b held_b vdd vss sg13g2_inv_2
xdly_held_b held_late_b held_b vdd vss sg13g2_dlygate4sd1_1
xinv_don_b dummy_on_b trk_b vdd vss sg13g2_inv_1
xinv_doff_b dummy_off_b dummy_on_b vdd vss sg13g2_inv_1
xinv_dlate_b dummy_on_late_b dummy_off_b vdd vss sg13g2_inv_1
xor_dpull_b dummy_pullup_off_b dummy_on_b dummy_on_late_b vdd vss sg13g2_or2_1
xdly_rel_b release_b trk_b vdd vss sg13g2_dlygate4sd1_1
xnor_dsrc_b dummy_source_b trk_b release_b vdd vss sg13g2_nor2_1
xdly_win_b window_end_b trk_b vdd vss sg13g2_dlygate4sd3_1
xand_win_b window_b held_b window_end_b vdd vss sg13g2_and2_1
xinv_win_b window_n_b window_b vdd vss sg13g2_inv_1

* branch b switch
xmn_sw_b rail gate_b hold_b vss sg13_lv_nmos w=5.5u l=0.13u ad=1.87p as=1.87p pd=11.68u ps=11.68u $ 0.7 ns into 3 pF at ss_cold
xmp_sw_b rail held_b hold_b vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two squares, low hot leakage
xmn_dm_b hold_b dgate_b hold_b vss sg13_lv_nmos w=2.75u l=0.13u ad=0.935p as=0.935p pd=6.18u ps=6.18u $ half of the switch
xmp_dm_b hold_b trk_b hold_b vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of the switch

* branch b hold capacitor
xch1_b hold_b vss cap_cmim w=25.8u l=25.8u $ 1 pF each, 3 pF against the hot leakage
xch2_b hold_b vss cap_cmim w=25.8u l=25.8u
xch3_b hold_b vss cap_cmim w=25.8u l=25.8u

* branch b switch bootstrap
xcb_b top_b bottom_b cap_cmim w=17u l=17u $ ten times the gate load with its wiring, tracks in 6.5 ns at ss_cold
xmp_ct_b top_b gate_b vdd top_b sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ recharges in the shortest hold
xmp_tg_b gate_b pass_b top_b top_b sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ gate up in 0.3 ns at ss_cold
xmn_ind_b rail gate_b bottom_b vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ bottom plate to the rail in 20 ps
xmn_cb_b bottom_b held_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets the bottom early in the hold
xmn_cbl_b bottom_b held_late_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the bottom while the top discharges into the gate
xmn_px_b pass_b track_b bottom_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pass gate control, from track for speed
xmp_px_b pass_b track_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as above
xmn_pc_b gate_b vdd casc_b vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sets the aperture with the pull-down
xmn_pl_b casc_b held_b vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as the cascode

* branch b dummy bootstrap
* The bottom plate meets the rail only while window is high, then floats, so the
* dummy gate keeps the sampled rail plus vdd and no later rail movement.
* Its off devices have their sources on phase lines that are high while it floats,
* to keep the hot leakage of the floating plate low, so each gate line must fall
* before its source line rises.
xcd_b dtop_b dbottom_b cap_cmim w=10u l=10u $ boost ratio near the switch's with its wiring
xmp_ctd_b dtop_b dgate_b vdd dtop_b sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, leaks the floating top least
xmp_tgd_b dgate_b dpass_b dtop_b dtop_b sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ dummy on within 0.45 ns at ss_cold
xmn_indd_b rail fgate_b dbottom_b vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ bottom plate and its 18 fF of wiring to the rail within the window
xmn_cbd_b dbottom_b release_b dummy_source_b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds the bottom while the top charges the gate
xmn_pxd_b dpass_b dummy_on_b dbottom_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ control only
xmp_pxd_b dpass_b dummy_pullup_off_b dummy_off_b vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pcd_b dgate_b vdd dcasc_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ turn-off speed is not needed
xmn_pld_b dcasc_b trk_b dummy_source_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* branch b window bootstrap
xcf_b ftop_b fbottom_b cap_cmim w=8u l=8u $ five times its load with 18 fF of wiring
xmp_ctf_b ftop_b fgate_b vdd ftop_b sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ window devices near minimum
xmp_tgf_b fgate_b fpass_b ftop_b ftop_b sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fgate up early in the 0.45 ns window
xmn_indf_b rail fgate_b fbottom_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ bottom plate to the rail early in the window
xmn_cbf_b fbottom_b window_n_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_cbfl_b fbottom_b release_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pxf_b fpass_b window_b fbottom_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_pxf_b fpass_b window_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pcf_b fgate_b vdd fcasc_b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_plf_b fcasc_b window_n_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* mux select without overlap
* A bootstrap is charged only in its off phase, so the side selected at the
* operating point passes buf_in with its gate near vdd until sel_a first moves.
xinv_sel sel_n sel_a vdd vss sg13g2_inv_1
xnor_en_a enable_a sel_n on_b vdd vss sg13g2_nor2_1
xnor_en_b enable_b sel_a on_a vdd vss sg13g2_nor2_1
xinv_off_a off_a enable_a vdd vss sg13g2_inv_1
xinv_on_a on_a off_a vdd vss sg13g2_inv_1
xinv_off_b off_b enable_b vdd vss sg13g2_inv_1
xinv_on_b on_b off_b vdd vss sg13g2_inv_1

* mux side a
xmn_mx_a hold_a mgate_a buf_in vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ buffer input follows tracking, 0.8 of vdd on its gate
xcm_a mtop_a mbottom_a cap_cmim w=10u l=6.4u $ boost ratio 0.8 with 19 fF of wiring; wide and low over C0
xmp_ctm_a mtop_a mgate_a vdd mtop_a sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, its leakage is drawn from buf_in
xmp_tgm_a mgate_a mpass_a mtop_a mtop_a sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, its charge lands on buf_in
xmn_indm_a buf_in mgate_a mbottom_i_a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off leakage from buf_in
xmn_inds_a mbottom_i_a mgate_a mbottom_a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_cbm_a mbottom_a off_a mstack1_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, off leakage from buf_in
xmn_cbs_a mstack1_a off_a mstack2_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_cbt_a mstack2_a off_a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pxm_a mpass_a on_a mbottom_a vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ control only
xmp_pxm_a mpass_a on_a off_a vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_pcm_a mgate_a vdd mcasc_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, its charge lands on buf_in
xmn_plm_a mcasc_a off_a on_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* mux side b
xmn_mx_b hold_b mgate_b buf_in vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ buffer input follows tracking, 0.8 of vdd on its gate
xcm_b mtop_b mbottom_b cap_cmim w=10u l=6.4u $ boost ratio 0.8 with 19 fF of wiring; wide and low over C0
xmp_ctm_b mtop_b mgate_b vdd mtop_b sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, its leakage is drawn from buf_in
xmp_tgm_b mgate_b mpass_b mtop_b mtop_b sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, its charge lands on buf_in
xmn_indm_b buf_in mgate_b mbottom_i_b vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked, off leakage from buf_in
xmn_inds_b mbottom_i_b mgate_b mbottom_b vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_cbm_b mbottom_b off_b mstack1_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, off leakage from buf_in
xmn_cbs_b mstack1_b off_b mstack2_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_cbt_b mstack2_b off_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_pxm_b mpass_b on_b mbottom_b vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ control only
xmp_pxm_b mpass_b on_b off_b vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_pcm_b mgate_b vdd mcasc_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, its charge lands on buf_in
xmn_plm_b mcasc_b off_b on_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* mux charge trim
* The boost capacitor of each mux switch and about 30 fF of bootstrap wiring take
* their charge from buf_in, so the new holder loses 5 to 6.5 mV at a swap on the
* drawn block. on_x rises only when hold_x becomes the holder, and these trims
* return that charge. The PMOS part follows the input dependence of the loss.
xcc_a hold_a on_a cap_cmim w=2.66u l=2.66u $ fitted on the pedestal bench, extracted block
xmp_cc_a hold_a on_a hold_a vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcc_b hold_b on_b cap_cmim w=2.66u l=2.66u
xmp_cc_b hold_b on_b hold_b vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends sample_hold
