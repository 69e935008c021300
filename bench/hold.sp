hold drift of the capture core in SAR mode

.param vheld=0.8

vdd vdd 0 {vdd}
vss vss 0 0

* rail through a source resistance
* A droop from 1.0 V to vheld over 100 ns with its minimum at the 140 ns edge,
* 35 mV a slot at 0.65 V, then recovery to 1.10 V before the hold.
vrail_src rail_src 0 pwl(0 1.0 40n 1.0 140n {vheld} 145n {vheld} 185n 1.1)
rrail rail_src rail 0.5
crail rail 0 1n

* clock and controller outputs through kit cells
* edges every 10 ns from 10 ns; cap_en and sar move 0.3 ns after a rising edge
* capture 30.3-190.3 ns, then hold with sar high
vclk_src clk_in 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
xbuf_clk clk clk_in vdd vss sg13g2_buf_4
cw_clk clk vss 20f
vcap_src cap_in 0 pwl(0 0 30.3n 0 30.35n {vdd} 190.3n {vdd} 190.35n 0)
xbuf_cap cap_en cap_in vdd vss sg13g2_buf_1
vsar_src sar_in 0 pwl(0 0 190.3n 0 190.35n {vdd})
xbuf_sar sar sar_in vdd vss sg13g2_buf_1
ven_src en_in 0 {vdd}
xbuf_en enable en_in vdd vss sg13g2_buf_1

* capture core
xsh rail hold_a hold_b buf_in track_a track_b sel_a vdd vss sample_hold
xcmp hold_a hold_b top top_ref cmp_clk sar out valid vdd vss comparator
xtiming clk cap_en sar sar out valid track_a track_b cmp_clk sel_a higher vdd vss capture_timing
xbias enable vbn vdd vss bias
xbuf buf_in out_buf out_buf vbn enable vdd vss buffer

* fixtures: dac array on the buffer output, top plate 6 mV above its replica
* At equal inputs the hold's SAR-pair decisions start near the latch's
* metastable point, which no conversion repeats, and on the drawn comparator
* ngspice stopped there; one stretch case still stops (doc/notes/hold_bench_timestep.rst).
xcdac out_buf vss cap_cmim w=40.8u l=40.8u
vref_src ref_in 0 {vref}
vtop_src top_in 0 {vref + 0.006}
rtop top_in top 10k
rref ref_in top_ref 10k
xctop top vss cap_cmim w=36.5u l=36.5u
xcref top_ref vss cap_cmim w=36.5u l=36.5u
xload_higher higher_n higher vdd vss sg13g2_inv_1

* leakage-only nodes at -40 C stall the sparse solver's operating point
* trtol 100 takes a third of the time; at tt, 85 C, 0.65 V the drift moved from
* 0.1419 mV (trtol 7) to 0.1404 mV and the swap step from 0.585 to 0.599 mV
.option rshunt=1e13 trtol=100

.control
set num_threads=1
save v(hold_a) v(hold_b) v(sel_a) v(vdd) v(cmp_clk)
tran 2n 2.21u

* holder through the 2 us hold
let sel_rel = v(sel_a) / v(vdd)
meas tran sel_hold find sel_rel at=200n
meas tran ha_start find v(hold_a) at=200n
meas tran ha_end find v(hold_a) at=2.2u
meas tran hb_start find v(hold_b) at=200n
meas tran hb_end find v(hold_b) at=2.2u
let drift_mv = abs(hb_end - hb_start) * 1e3
if sel_hold > 0.5
  let drift_mv = abs(ha_end - ha_start) * 1e3
end

* swap at the 130 ns edge: the branch that samples becomes the holder
* From the comparator clock edge, which follows the sample, to 2 ns after
* sel_a has moved; the comparator's kickback returns within that time.
let cmp_rel = v(cmp_clk) / v(vdd)
meas tran sel_before find sel_rel at=129n
meas tran t_cmp when cmp_rel=0.5 rise=1 from=130n
meas tran t_swap when sel_rel=0.5 cross=1 from=130n to=140n
let t_post = t_swap + 2n
meas tran ha_pre find v(hold_a) at=$&t_cmp
meas tran ha_post find v(hold_a) at=$&t_post
meas tran hb_pre find v(hold_b) at=$&t_cmp
meas tran hb_post find v(hold_b) at=$&t_post
let swap_mv = (ha_post - ha_pre) * 1e3
if sel_before > 0.5
  let swap_mv = (hb_post - hb_pre) * 1e3
end

echo "drift_mv = $&drift_mv"
echo "swap_mv = $&swap_mv"
.endc
.end
