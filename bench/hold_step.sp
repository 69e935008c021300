sample_hold hold-node step for a 350 mV rail recovery

vdd vdd 0 {vdd}
vss vss 0 0

* board rail through a source resistance, 1 ns edges
* 0.65 V, up to 1.0 V at 40 ns (a holds), down at 80 ns, up again at 200 ns (b holds)
vrail_src rail_src 0 pwl(0 0.65 40n 0.65 41n 1.0 80n 1.0 81n 0.65 200n 0.65 201n 1.0)
rrail rail_src rail 0.5
crail rail 0 10n

* track and select through kit cells
* Both branches and both mux sides cycle once first, so every bootstrap
* capacitor is charged before the measured holds.
* a: samples 0.65 V at 30 ns and holds through the first recovery, tracks from 90 ns
* b: tracks through the first recovery, samples 0.65 V at 110 ns and holds
* sel_a: the holder is on buf_in, a from 11 ns, b from 112 ns
* The mux swap moves buf_in, which settles through the mux switch well before 200 ns.
vta_src ta_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 30n {vdd} 30.05n 0
+ 90n 0 90.05n {vdd})
vtb_src tb_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 110n {vdd} 110.05n 0)
vsel_src sel_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd} 112n {vdd} 112.05n 0)
xbuf_ta track_a ta_in vdd vss sg13g2_buf_4
xbuf_tb track_b tb_in vdd vss sg13g2_buf_4
xbuf_sel sel_a sel_in vdd vss sg13g2_buf_2

xsh rail hold_a hold_b buf_in track_a track_b sel_a vdd vss sample_hold

* loads: comparator capture pair in reset, buffer input estimate
vtop_src top 0 {vref}
xcmp hold_a hold_b top top vss vss out valid vdd vss comparator
cbuf_in buf_in vss 90f

* leakage-only nodes at -40 C stall the sparse solver's operating point
.option rshunt=1e13

.control
set num_threads=1
save v(rail) v(hold_a) v(hold_b)
* a 10 ps ceiling gave the same held-value steps within 1 uV at five times the run time
tran 0.1n 235n

* held value just before each recovery and once the rail has settled (5 tau)
meas tran ha_before find v(hold_a) at=39n
meas tran ha_after find v(hold_a) at=70n
meas tran hb_before find v(hold_b) at=199n
meas tran hb_after find v(hold_b) at=230n
let step_a_mv = abs(ha_after - ha_before) * 1e3
let step_b_mv = abs(hb_after - hb_before) * 1e3
let step_mv = step_a_mv
if step_b_mv > step_a_mv
  let step_mv = step_b_mv
end

echo "step_a_mv = $&step_a_mv"
echo "step_b_mv = $&step_b_mv"
echo "step_mv = $&step_mv"
.endc
.end
