comparator offset and decision time

.param vidle=0.8
.param p0=-16m p1=-16m p2=16m p3=16m
.param t1=20n t2=340n t3=360n
.param hold_open=0

* At ss and -40 C the first Newton step of the operating point can reach NaN.
* Starting from gmin stepping avoids it.
.option noopiter

vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref 0 {vref}
vcm_src cm 0 {vcm}

* differential stimulus
vdiff dif 0 pwl(0 {p0} {t1} {p1} {t2} {p2} {t3} {p3})
bpos pos 0 v = v(cm) + v(dif)/2
bneg neg 0 v = v(cm) - v(dif)/2
bhold_a hold_a_src 0 v = {sar} * {vidle} + (1 - {sar}) * v(pos)
bhold_b hold_b_src 0 v = {sar} * {vidle} + (1 - {sar}) * v(neg)
btop top_src 0 v = {sar} * v(pos) + (1 - {sar}) * v(vref)
btop_ref top_ref_src 0 v = {sar} * v(neg) + (1 - {sar}) * v(vref)

* input sampling fixture
* The inputs are set while the comparator resets and float while it decides,
* as the hold nodes and the top plate do. A resistor alone would let the
* kickback of the last decision move the next one.
vtrack trk 0 pulse(1 0 6.95n 50p 50p 4.05n 10n)
bctl ctl 0 v = v(trk) * (1 - {hold_open}) + {hold_open} * u(5n - time)
ssmp_a hold_a_src hold_a ctl 0 sw_fixture
ssmp_b hold_b_src hold_b ctl 0 sw_fixture
ssmp_top top_src top ctl 0 sw_fixture
ssmp_ref top_ref_src top_ref ctl 0 sw_fixture
.model sw_fixture sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* hold capacitors, 3 pF each
xchold_a hold_a vss cap_cmim w=44.72u l=44.72u
xchold_b hold_b vss cap_cmim w=44.72u l=44.72u

* dac array and replica, about 2 pF each
xctop top vss cap_cmim w=36.5u l=36.5u
xcref top_ref vss cap_cmim w=36.5u l=36.5u

* mode and clock through kit cells
vsar_src sar_in 0 {sar * vdd}
xsar_buf sar sar_in vdd vss sg13g2_buf_1
vclk_src clk_in 0 pulse(0 {vdd} 8n 50p 50p 2.9n 10n)
xclk_buf cmp_clk clk_in vdd vss sg13g2_buf_2
cw_clk cmp_clk vss 20f

* comparator on its own supply branch
vmeas_cmp vdd vdd_cmp 0
xdut hold_a hold_b top top_ref cmp_clk sar out valid vdd_cmp vss comparator

* capture_timing and controller inputs
xload_out out_load out vdd vss sg13g2_inv_1
xload_valid valid_load valid vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(dif) v(out) v(valid) v(cmp_clk) i(vmeas_cmp) v(hold_a) v(hold_b) v(top) v(top_ref)

* coarse ramp, 1 mV a decision
tran 0.5n 360n
meas tran t_coarse when v(out)=0.6 rise=1
meas tran d_coarse find v(dif) at=t_coarse
meas tran i_avg avg i(vmeas_cmp) from=20n to=340n
let cmp_idd_ua = i_avg * 1e6
set cmp_idd_ua = "$&cmp_idd_ua"

* fine ramps up and down, 0.1 mV a decision
let lo = d_coarse - 1.6m
let hi = d_coarse + 0.6m
alterparam p0 = $&lo
alterparam p1 = $&lo
alterparam p2 = $&hi
alterparam p3 = $&lo
alterparam t1 = 20n
alterparam t2 = 240n
alterparam t3 = 460n
reset
tran 0.5n 480n
meas tran t_up when v(out)=0.6 rise=1
meas tran t_down when v(out)=0.6 fall=1 from=240n
meas tran d_up find v(dif) at=t_up
meas tran d_down find v(dif) at=t_down
let offset_v = (d_up + d_down) / 2
let offset_mv = offset_v * 1000
let hysteresis_mv = (d_up - d_down) * 1000
set offset_mv = "$&offset_mv"
set hysteresis_mv = "$&hysteresis_mv"

* 1 mV about the offset, each sign
let vp = offset_v + 1m
let vn = offset_v - 1m
alterparam p0 = $&vp
alterparam p1 = $&vp
alterparam p2 = $&vn
alterparam p3 = $&vn
alterparam t1 = 50.5n
alterparam t2 = 51n
alterparam t3 = 100n
reset
tran 0.5n 100n
meas tran clk_p when v(cmp_clk)=0.6 rise=4
meas tran valid_p when v(valid)=0.6 rise=4
meas tran out_p find v(out) at=48n
meas tran clk_n when v(cmp_clk)=0.6 rise=9
meas tran valid_n when v(valid)=0.6 rise=9
meas tran out_n find v(out) at=98n
let dec_p = (valid_p - clk_p) * 1e9
let dec_n = (valid_n - clk_n) * 1e9
let decision_ns = dec_p
if dec_n > dec_p
  let decision_ns = dec_n
end
let wrong_sign = 0 * abs(out_p)
if out_p < 0.6
  let wrong_sign = wrong_sign + 1
end
if out_n > 0.6
  let wrong_sign = wrong_sign + 1
end
set decision_ns = "$&decision_ns"
set wrong_sign = "$&wrong_sign"

* floating inputs, ten decisions
alterparam hold_open = 1
alterparam t1 = 1u
alterparam t2 = 2u
alterparam t3 = 3u
reset
tran 0.5n 110n
meas tran a_start find v(hold_a) at=7n
meas tran a_end find v(hold_a) at=107n
meas tran top_start find v(top) at=7n
meas tran top_end find v(top) at=107n
meas tran sar_level find v(sar) at=5n
let sar_on = sar_level gt 0.5
let kick_residue_uv = ((a_end - a_start) * (1 - sar_on) + (top_end - top_start) * sar_on) * 1e6
let idle_kick_uv = ((a_end - a_start) * sar_on + (top_end - top_start) * (1 - sar_on)) * 1e6

echo "offset_mv = $offset_mv"
echo "hysteresis_mv = $hysteresis_mv"
echo "kick_residue_uv = $&kick_residue_uv"
echo "idle_kick_uv = $&idle_kick_uv"
echo "cmp_idd_ua = $cmp_idd_ua"
echo "wrong_sign = $wrong_sign"
if $wrong_sign = 0
  echo "decision_ns = $decision_ns"
end
.endc
.end
