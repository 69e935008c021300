hold drift of the capture core while the capture pair decides on both edges

.param vheld=0.8

vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_s 0 {vref}
rref vref_s vref 5

* rail through a source resistance
* The droop of the hold bench, minimum at the 140 ns edge, then the rail stays
* at 1.10 V above the holder, as after a droop that never gives droop_done.
vrail_src rail_src 0 pwl(0 1.0 40n 1.0 140n {vheld} 145n {vheld} 185n 1.1)
rrail rail_src rail 0.5
crail rail 0 1n

* clock and controller outputs through kit cells
* edges every 10 ns from 10 ns; cap_en rises 0.3 ns after a rising edge and
* stays high, sar and conv stay low, sample stays high with every bit low
* 100 ps source edges, as on the droop bench: with 50 ps the tt, 0.65 V run stopped with
* timestep too small at the 70 ns edge, where a copy cut short at 100 ns ran through
vclk_src clk_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbuf_clk clk clk_in vdd vss sg13g2_buf_4
cw_clk clk vss 20f
vcap_src cap_in 0 pwl(0 0 30.3n 0 30.35n {vdd})
xbuf_cap cap_en cap_in vdd vss sg13g2_buf_1
vlow_src low_in 0 0
xbuf_sar sar low_in vdd vss sg13g2_buf_1
xbuf_conv conv low_in vdd vss sg13g2_buf_1
xbuf_b7 b7 low_in vdd vss sg13g2_buf_1
xbuf_b6 b6 low_in vdd vss sg13g2_buf_1
xbuf_b5 b5 low_in vdd vss sg13g2_buf_1
xbuf_b4 b4 low_in vdd vss sg13g2_buf_1
xbuf_b3 b3 low_in vdd vss sg13g2_buf_1
xbuf_b2 b2 low_in vdd vss sg13g2_buf_1
xbuf_b1 b1 low_in vdd vss sg13g2_buf_1
xbuf_b0 b0 low_in vdd vss sg13g2_buf_1
vhigh_src high_in 0 {vdd}
xbuf_sample sample high_in vdd vss sg13g2_buf_1
xbuf_en enable high_in vdd vss sg13g2_buf_1

* capture core, buffer and dac
xsh rail hold_a hold_b buf_in track_a track_b sel_a vdd vss sample_hold
xcmp hold_a hold_b top top_ref cmp_clk sar out valid vdd vss comparator
xtiming clk cap_en sar conv out valid track_a track_b cmp_clk sel_a higher vdd vss capture_timing
xbias enable vbn vdd vss bias
xbuf buf_in ain ain vbn enable vdd vss buffer
xdac ain top top_ref vref sample b7 b6 b5 b4 b3 b2 b1 b0 vdd vss dac
cw_ain ain vss 25f
cw_vref vref vss 25f

* controller inputs
xload_higher higher_n higher vdd vss sg13g2_inv_1
xload_out out_n out vdd vss sg13g2_inv_1

* leakage-only nodes at -40 C stall the sparse solver's operating point
* trtol as in the hold bench; at tt, 0.65 V the run stops at 70 ns (In-capture
* hold: drift while the capture pair decides, Stop at tt, 0.65 V)
.option rshunt=1e13 trtol=100

.control
set num_threads=1
save v(hold_a) v(hold_b) v(sel_a) v(vdd) v(cmp_clk) v(track_a) v(track_b) v(rail)
* the clock's breakpoints set the steps
tran 10n 2.2u

let half = v(vdd)[0] / 2

* a failed meas keeps the value given here, and the check below finds it
let nomeas = 1e30
let sel_h = nomeas
let sel_e = nomeas
let tlast = nomeas
let h_open = nomeas
let h_mid = nomeas
let h_end = nomeas
let rail_min = nomeas

* the holder of the minimum, its last track fall, and the rail above it
meas tran sel_h find v(sel_a) at=195n
meas tran sel_e find v(sel_a) at=2.19u
let holder_a = sel_h gt half
if holder_a
  meas tran tlast when v(track_a)=$&half fall=last from=40n to=190n
else
  meas tran tlast when v(track_b)=$&half fall=last from=40n to=190n
end
* window from the end of the holder's own slot, as in the hold bench
let t_next = nomeas
let t_from = tlast + 5n
meas tran t_next when v(cmp_clk)=$&half rise=1 from=$&t_from
let t_open = t_next - 0.2n
let t_mid = t_open + 1u
let t_end = t_open + 2u
meas tran rail_min min v(rail) from=$&t_open to=$&t_end
if holder_a
  meas tran h_open find v(hold_a) at=$&t_open
  meas tran h_mid find v(hold_a) at=$&t_mid
  meas tran h_end find v(hold_a) at=$&t_end
else
  meas tran h_open find v(hold_b) at=$&t_open
  meas tran h_mid find v(hold_b) at=$&t_mid
  meas tran h_end find v(hold_b) at=$&t_end
end

let failed = 0
foreach name sel_h sel_e tlast t_next h_open h_mid h_end rail_min
  if $name ge nomeas
    echo "measurement $name failed, figures withheld"
    let failed = 1
  end
end
if (sel_h gt half) <> (sel_e gt half)
  echo "holder changed in the window, figures withheld"
  let failed = 1
end
if rail_min lt h_open + 0.005
  echo "rail not above the holder in the window, figures withheld"
  let failed = 1
end

if failed = 0
  let drift_signed_mv = (h_end - h_open) * 1e3
  let drift_mv = abs(drift_signed_mv)
  let drift_first_mv = (h_mid - h_open) * 1e3
  let slot_uv = drift_signed_mv * 1e3 / 200
  let t_open_ns = t_open * 1e9
  echo "drift_mv = $&drift_mv"
  echo "drift_signed_mv = $&drift_signed_mv"
  echo "drift_first_mv = $&drift_first_mv"
  echo "slot_uv = $&slot_uv"
  echo "t_open_ns = $&t_open_ns"
end
.endc
.end
