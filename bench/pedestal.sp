sample_hold pedestal, tracking and mux step

.param vin=0.8
.param vstart='vin+0.35 > 1.1 ? vin-0.35 : vin+0.35'

vdd vdd 0 {vdd}
vss vss 0 0

* board rail, 350 mV step to vin at 15 ns
vrail_src rail_src 0 pwl(0 {vstart} 15n {vstart} 16n {vin})
rrail rail_src rail 0.5
crail rail 0 10n

* track and select through kit cells
* Both branches and both mux sides cycle once first, so every bootstrap
* capacitor is charged before the measured samples.
* a: holds 12-60 ns at vstart, tracks the step from 60 ns, samples vin at 70 ns
* b: tracks until it samples vin at 80 ns
* sel_a: low 90-100 ns
vta_src ta_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0
+ 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0)
vtb_src tb_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 80n {vdd} 80.05n 0)
vsel_src sel_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd} 90n {vdd} 90.05n 0
+ 100n 0 100.05n {vdd})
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
save v(rail) v(hold_a) v(hold_b) v(track_a) v(vdd)
* a 10 ps ceiling spent most of the run on the flat hold intervals
tran 10p 110n 0 100p

let err_a = abs(v(hold_a) - v(rail))
let track_a_rel = v(track_a) / v(vdd)
meas tran t_track when track_a_rel=0.5 rise=1 from=50n
meas tran t_settle when err_a=0.2m cross=last from=60n to=69.9n
let settle_ns = (t_settle - t_track) * 1e9

let ped_a = v(hold_a) - v(rail)
let ped_b = v(hold_b) - v(rail)
meas tran ped_a_v find ped_a at=79n
meas tran ped_b_v find ped_b at=89n
let pedestal_mv = ped_a_v * 1e3
if abs(ped_b_v) > abs(ped_a_v)
  let pedestal_mv = ped_b_v * 1e3
end

* a to b at 90 ns lands on hold_b, b to a at 100 ns on hold_a
meas tran hb_before find v(hold_b) at=89.9n
meas tran hb_after find v(hold_b) at=98n
meas tran ha_before find v(hold_a) at=99.9n
meas tran ha_after find v(hold_a) at=108n
let step_b = hb_after - hb_before
let step_a = ha_after - ha_before
let mux_step_mv = step_b * 1e3
if abs(step_a) > abs(step_b)
  let mux_step_mv = step_a * 1e3
end

let pedestal_abs_mv = abs(pedestal_mv)

echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_abs_mv = $&pedestal_abs_mv"
echo "settle_ns = $&settle_ns"
echo "mux_step_mv = $&mux_step_mv"
.endc
.end
