.subckt comparator hold_a hold_b top top_ref cmp_clk sar out valid vdd vss

* mode decode
xsar_n sar_n sar vdd vss sg13g2_inv_1
xsar_p sar_p sar_n vdd vss sg13g2_inv_1

* clock tail and mode tails
* The tail is long, so it acts as a resistor of a few kohm. At 1.0 V common
* mode the pair then lifts its own source and keeps its drains above triode
* while the latch regenerates; with a strong tail the drains collapsed first
* and the latch alone made the decision.
* 2.5 um wide, not 1.75 um: the drawn block's wiring slowed the decision at
* ss, -40 C by 0.45 ns, spread over every node; offset sigma stays at 2.9 mV
* or less.
xmtail tail cmp_clk vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ limits the pair current at 1.0 V common mode
xmmode_a src_a sar_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ small drop beside the tail, off when idle
xmmode_b src_b sar_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* capture pair
xmin_ap drain_ap hold_a src_a vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32.0u $ 10 um2 for 1.2 mV sigma
xmin_an drain_an hold_b src_a vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32.0u $ 10 um2 for 1.2 mV sigma

* sar pair
xmin_bp drain_bp top src_b vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32.0u $ 10 um2 for 1.2 mV sigma
xmin_bn drain_bn top_ref src_b vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32.0u $ 10 um2 for 1.2 mV sigma

* series switches to the latch
* drains on the latch side, where four switches share each node
xmsw_apn int_p sar_n drain_ap vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ 0.2 um against the length draw, 0.3 mV
xmsw_app int_p sar_p drain_ap vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ passes the first drop from vdd, 0.3 mV
xmsw_ann int_n sar_n drain_an vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmsw_anp int_n sar_p drain_an vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmsw_bpn int_p sar_p drain_bp vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmsw_bpp int_p sar_n drain_bp vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmsw_bnn int_n sar_p drain_bn vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xmsw_bnp int_n sar_n drain_bn vdd sg13_lv_pmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* regenerative latch
xmlat_np lat_p lat_n int_p vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ 3 um2 for 2.3 mV, about half of it at the input at 1.0 V
xmlat_nn lat_n lat_p int_n vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
xmlat_pp lat_p lat_n vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 0.9 um2, light on the latch nodes, 0.2 mV
xmlat_pn lat_n lat_p vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* reset to vdd
xmrst_lp lat_p cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset has 5 ns
xmrst_ln lat_n cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrst_ip int_p cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrst_in int_n cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrst_ap drain_ap cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrst_an drain_an cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrst_bp drain_bp cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrst_bn drain_bn cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pair sources to vdd in reset
* An idle pair then sits exactly as in reset, so a mode change moves no
* charge onto the hold nodes or the top plate. Left floating, the source
* settled 0.2 V lower after clocking and shifted both gates by 0.6 mV.
xmrst_sa src_a cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrst_sb src_b cmp_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* equal loads on both latch nodes
* The sr latch gates load a latch node by an amount that depends on the
* stored state, which gave 2.9 mV of offset toward the last decision.
xsense_p set lat_p vdd vss sg13g2_inv_1
xsense_n clear lat_n vdd vss sg13g2_inv_1

* sr latch
xset out_int clear out_b vdd vss sg13g2_nor2_1
xclear out_b set out_int vdd vss sg13g2_nor2_1
xdecided undecided set clear vdd vss sg13g2_nor2_1

* output drivers
* valid has two more stages than out, so out has settled when valid rises
xout_buf out out_int vdd vss sg13g2_buf_2
xvalid_inv decided undecided vdd vss sg13g2_inv_1
xvalid_dly valid_int decided vdd vss sg13g2_buf_1
xvalid_buf valid valid_int vdd vss sg13g2_buf_2
.ends
