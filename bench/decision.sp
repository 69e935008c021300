comparator decision time for a 1 mV input, both modes

* decision_ns is the slowest of eight decisions at common mode {vcm}, from
* the comparator clock's rise to valid's rise: capture pair (sar low) then
* sar pair (sar high), each at +1 and -1 mV after a decision of the other sign.

* At ss and -40 C the first Newton step of the operating point can reach NaN.
* Starting from gmin stepping avoids it.
.option noopiter

.param dv=1m

vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref 0 {vref}

* comparator clock rises at 20 ns + k 20 ns, high for 5 ns, through the
* capture_timing driver
vclk_src clk_in 0 pulse(0 {vdd} 19.9n 50p 50p 5n 20n)
xclk_buf cmp_clk clk_in vdd vss sg13g2_buf_2
cw_clk cmp_clk vss 20f

* mode, low for decisions 0 to 4 and high for 5 to 9, set during a reset
vsar_src sar_in 0 pwl(0 0 110n 0 110.1n {vdd})
xsar_buf sar sar_in vdd vss sg13g2_buf_1

* sign of the differential input per decision, stepped 1 ns after the
* previous clock falls: 0 and 5 warm up, 1 to 4 and 6 to 9 alternate
vsgn sgn 0 pwl(0 -1 26n -1 26.05n 1 46n 1 46.05n -1 66n -1 66.05n 1 86n 1 86.05n -1
+ 126n -1 126.05n 1 146n 1 146.05n -1 166n -1 166.05n 1 186n 1 186.05n -1)
bpos pos_src 0 v = {vcm} + v(sgn) * {dv} / 2
bneg neg_src 0 v = {vcm} - v(sgn) * {dv} / 2

* active pair's gates from the input, idle pair's at their levels in use:
* the dac top plate and replica at vref during capture, both held values
* at the common mode during conversion
bhold_a hold_a_src 0 v = time < 110n ? v(pos_src) : {vcm}
bhold_b hold_b_src 0 v = time < 110n ? v(neg_src) : {vcm}
btop top_src 0 v = time < 110n ? v(vref) : v(pos_src)
btop_ref top_ref_src 0 v = time < 110n ? v(vref) : v(neg_src)

* 1 kohm sources into the real loads, 3 ns on a hold capacitor
rhold_a hold_a_src hold_a 1k
rhold_b hold_b_src hold_b 1k
rtop top_src top 1k
rtop_ref top_ref_src top_ref 1k

* hold capacitors, 3 pF each
xchold_a hold_a vss cap_cmim w=44.72u l=44.72u
xchold_b hold_b vss cap_cmim w=44.72u l=44.72u

* dac array and replica, about 2 pF each
xctop top vss cap_cmim w=36.5u l=36.5u
xcref top_ref vss cap_cmim w=36.5u l=36.5u

xdut hold_a hold_b top top_ref cmp_clk sar out valid vdd vss comparator

* capture_timing's gates on out and valid
xload_sel out_sel_load vss out valid vdd vss sg13g2_mux2_1
xload_kept out_kept_load vss vss out vdd vss sg13g2_mux2_1
xload_keep_b keep_b_load valid vss vdd vss sg13g2_nand2_1
xload_keep_a keep_a_load valid vss vdd vss sg13g2_nand2_1

.control
set num_threads=1
save v(cmp_clk) v(valid) v(out) v(vdd)
tran 0.05n 206n
meas tran sim_end find v(cmp_clk) at=205n
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2

* decisions 1 to 4 (capture pair) and 6 to 9 (sar pair)
let ran = 0 * abs(sim_end)
let decision_max = ran
let wrong_sign = ran
let k = 1
while k <= 9
  if k <> 5
    let t_lo = 19n + 20n * k
    let t_hi = t_lo + 6n
    let t_read = t_lo + 5.5n
    meas tran t_clk when v(cmp_clk)=$&half rise=1 from=$&t_lo to=$&t_hi
    meas tran t_valid when v(valid)=$&half rise=1 from=$&t_clk to=$&t_hi
    meas tran v_out find v(out) at=$&t_read
    let t_dec = t_valid - t_clk
    if t_dec > decision_max
      let decision_max = t_dec
    end
    * +1 mV on decisions 1, 3, 6 and 8
    let want_high = ran
    if k = 1 | k = 3 | k = 6 | k = 8
      let want_high = ran + 1
    end
    let got_high = ran
    if v_out > half
      let got_high = ran + 1
    end
    if got_high <> want_high
      let wrong_sign = wrong_sign + 1
    end
    let dec_ns = t_dec * 1e9
    echo "decision $&k $&dec_ns ns, out $&v_out"
  end
  let k = k + 1
end
let decision_ns = decision_max * 1e9
echo "wrong_sign = $&wrong_sign"
if wrong_sign = 0
  echo "decision_ns = $&decision_ns"
end
.endc
.end
