comparator offset, decision time and kickback by a halving servo

* offset_mv is the differential input, pos minus neg, at which the decision
* flips; above it out is high. pos and neg are hold_a and hold_b with sar 0,
* top and top_ref with sar 1.

.param vidle=0.8
.param step0=16m

* At ss and -40 C the first Newton step of the operating point can reach NaN.
* Starting from gmin stepping avoids it.
.option noopiter

vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref 0 {vref}
vcm_src cm 0 {vcm}

* cycle k: comparator clock rises at 8 ns + k 10 ns
* k 0 warms up, k 1 to 12 step the input by 16 mV / 2^(k-1) against the
* decision, k 13 to 15 apply the result -1, +1 and -1 mV
vclk_src clk_in 0 pulse(0 {vdd} 8n 50p 50p 2.9n 10n)
xclk_buf cmp_clk clk_in vdd vss sg13g2_buf_2
cw_clk cmp_clk vss 20f

* servo, a master and a slave sample of the differential input
* The master takes the next input once the decision is in, while the
* comparator resets; the slave passes it on before the inputs are set.
bstep stp 0 v = (time > 21n && time < 141n) ? {step0} * pow(2, 1 - floor((time - 11n) / 10n)) : 0
bnext nxt 0 v = v(sl) + v(stp) * (v(out) > 0.6 ? -1 : 1)
vmst mctl 0 pulse(0 1 11.3n 50p 50p 1.6n 10n)
vslv sctl 0 pulse(0 1 13.5n 50p 50p 1.4n 10n)
smst nxt ms mctl 0 sw_servo
bms msb 0 v = v(ms)
ssl msb sl sctl 0 sw_servo
cms ms 0 1p
csl sl 0 1p
.model sw_servo sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
.ic v(ms)=0 v(sl)=0

* checks of 1 mV either side of the result
bdith dth 0 v = time > 135n ? (time < 145n || time > 155n ? -1m : 1m) : 0
bpos pos 0 v = v(cm) + (v(sl) + v(dth)) / 2
bneg neg 0 v = v(cm) - (v(sl) + v(dth)) / 2
bhold_a hold_a_src 0 v = {sar} * {vidle} + (1 - {sar}) * v(pos)
bhold_b hold_b_src 0 v = {sar} * {vidle} + (1 - {sar}) * v(neg)
btop top_src 0 v = {sar} * v(pos) + (1 - {sar}) * v(vref)
btop_ref top_ref_src 0 v = {sar} * v(neg) + (1 - {sar}) * v(vref)

* input sampling fixture
* The inputs are set while the comparator resets and float while it decides,
* as the hold nodes and the top plate do; the idle pair's gates too.
* After decision 15 they stay floating through the reset, for the residue.
vtrack trk_clk 0 pulse(0 1 11.2n 50p 50p 6.5n 10n)
btrack trk 0 v = time < 160n ? v(trk_clk) : 0
ssmp_a hold_a_src hold_a trk 0 sw_fixture
ssmp_b hold_b_src hold_b trk 0 sw_fixture
ssmp_top top_src top trk 0 sw_fixture
ssmp_ref top_ref_src top_ref trk 0 sw_fixture
.model sw_fixture sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

* hold capacitors, 3 pF each
xchold_a hold_a vss cap_cmim w=44.72u l=44.72u
xchold_b hold_b vss cap_cmim w=44.72u l=44.72u

* dac array and replica, about 2 pF each
xctop top vss cap_cmim w=36.5u l=36.5u
xcref top_ref vss cap_cmim w=36.5u l=36.5u

* active pair's inputs, as probes
bin_p in_p 0 v = {sar} * v(top) + (1 - {sar}) * v(hold_a)
bin_n in_n 0 v = {sar} * v(top_ref) + (1 - {sar}) * v(hold_b)

* mode through a kit cell
vsar_src sar_in 0 {sar * vdd}
xsar_buf sar sar_in vdd vss sg13g2_buf_1

* comparator on its own supply branch
vmeas_cmp vdd vdd_cmp 0
xdut hold_a hold_b top top_ref cmp_clk sar out valid vdd_cmp vss comparator

* capture_timing and controller inputs
xload_out out_load out vdd vss sg13g2_inv_1
xload_valid valid_load valid vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(sl) v(out) v(valid) v(cmp_clk) i(vmeas_cmp) v(in_p) v(in_n)
tran 0.2n 167n
meas tran sim_end find v(cmp_clk) at=166.5n

* the slave after decision 12, within 8 uV of the flip
meas tran offset_v find v(sl) at=136n
let offset_mv = offset_v * 1e3
let in_range = abs(offset_v) lt 0.0319

* supply current over ten decisions at 100 MHz
meas tran i_avg avg i(vmeas_cmp) from=28n to=128n
let cmp_idd_ua = i_avg * 1e6

* decision 14 at +1 mV after a low one, 15 at -1 mV after a high one
meas tran clk_p when v(cmp_clk)=0.6 rise=1 from=147n to=150n
meas tran valid_p when v(valid)=0.6 rise=1 from=147n to=151n
meas tran out_p find v(out) at=156n
meas tran out_n find v(out) at=161.5n
meas tran clk_n when v(cmp_clk)=0.6 rise=1 from=157n to=160n
meas tran valid_n when v(valid)=0.6 rise=1 from=157n to=161.5n
meas tran out_l find v(out) at=146n
let dec_p = (valid_p - clk_p) * 1e9
let dec_n = (valid_n - clk_n) * 1e9
let decision_ns = dec_p
if dec_n > dec_p
  let decision_ns = dec_n
end
let wrong_sign = 0 * abs(sim_end)
if out_l > 0.6
  let wrong_sign = wrong_sign + 1
end
if out_p < 0.6
  let wrong_sign = wrong_sign + 1
end
if out_n > 0.6
  let wrong_sign = wrong_sign + 1
end

* kick on each input from the clock edge to the decision, decision 14
meas tran p_edge find v(in_p) at=clk_p
meas tran n_edge find v(in_n) at=clk_p
meas tran p_dec find v(in_p) at=valid_p
meas tran n_dec find v(in_n) at=valid_p
meas tran p_min min v(in_p) from=147n to=151n
meas tran n_min min v(in_n) from=147n to=151n
let kick_p_mv = (p_dec - p_edge) * 1e3
let kick_n_mv = (n_dec - n_edge) * 1e3
let kick_diff_mv = kick_p_mv - kick_n_mv
let kick_peak_mv = (p_min - p_edge) * 1e3
if n_min - n_edge < p_min - p_edge
  let kick_peak_mv = (n_min - n_edge) * 1e3
end

* charge left on each input after decision 15 and its reset
meas tran p_before find v(in_p) at=clk_n
meas tran n_before find v(in_n) at=clk_n
meas tran p_after find v(in_p) at=166n
meas tran n_after find v(in_n) at=166n
let residue_p_uv = (p_after - p_before) * 1e6
let residue_n_uv = (n_after - n_before) * 1e6

* the servo spans +-32 mV, a sample beyond it has no offset figure
if in_range
  echo "offset_mv = $&offset_mv"
else
  echo "servo_range_exceeded = 1"
end
echo "kick_p_mv = $&kick_p_mv"
echo "kick_n_mv = $&kick_n_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "residue_p_uv = $&residue_p_uv"
echo "residue_n_uv = $&residue_n_uv"
echo "cmp_idd_ua = $&cmp_idd_ua"
echo "wrong_sign = $&wrong_sign"
if wrong_sign = 0
  echo "decision_ns = $&decision_ns"
end
.endc
.end
