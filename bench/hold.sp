hold drift of the capture core through handover, settling and one conversion

.param vheld=0.8

* bit trials end two codes below the held level
* The holder sits about 2 mV above vheld after its swap. Ending the trials on
* its own code left 0.27 mV on the last decision at tt, 0.65 V; two codes
* below, the smallest is 3.6 mV there, and 2.6 mV at 0.955 V, where the
* nearest is the bit 4 trial at 0.960 V.
.param lsb={vref / 256}
.param code_t={max(floor((vheld + 0.002) / lsb) - 2, 0)}
.param c7={floor(code_t / 128) - 2 * floor(code_t / 256)}
.param c6={floor(code_t / 64) - 2 * floor(code_t / 128)}
.param c5={floor(code_t / 32) - 2 * floor(code_t / 64)}
.param c4={floor(code_t / 16) - 2 * floor(code_t / 32)}
.param c3={floor(code_t / 8) - 2 * floor(code_t / 16)}
.param c2={floor(code_t / 4) - 2 * floor(code_t / 8)}
.param c1={floor(code_t / 2) - 2 * floor(code_t / 4)}
.param c0={code_t - 2 * floor(code_t / 2)}

vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_s 0 {vref}
rref vref_s vref 5

* rail through a source resistance
* A droop from 1.0 V to vheld over 100 ns with its minimum at the 140 ns edge,
* 35 mV a slot at 0.65 V, then recovery to 1.10 V before the hold.
vrail_src rail_src 0 pwl(0 1.0 40n 1.0 140n {vheld} 145n {vheld} 185n 1.1)
rrail rail_src rail 0.5
crail rail 0 1n

* clock and controller outputs through kit cells
* Edges every 10 ns, rising from 10 ns; controller outputs move 0.3 ns after
* their edge. The slots at 150, 160 and 170 ns are higher, droop_done rises at
* 180 ns and the controller's cycles follow it:
*   190 ns  handover, sar rises
*   210 ns  settle, cap_en falls
*   370 ns  convert
*   380 ns  sample falls
*   390 ns  conv rises, bit 7 set; decisions on falling edges 400 to 540 ns
*   550 ns  bit 0 read, conv falls (ready; sar stays high here)
*   560 ns  sample rises
*   580 ns  last falling edge, then clk stays low
* After the conversion, with sar high and conv low, no clocked path reaches
* the hold nodes and the supply is ideal, so the clock stops there: the
* hold's 1.6 us then takes a few hundred steps in place of about ten
* thousand (Hold bench: timestep too small on the extracted core, Bench with
* one conversion).
vclk_src clk_in 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n 29)
xbuf_clk clk clk_in vdd vss sg13g2_buf_4
cw_clk clk vss 20f
vcap_src cap_in 0 pwl(0 0 30.3n 0 30.35n {vdd} 210.3n {vdd} 210.35n 0)
xbuf_cap cap_en cap_in vdd vss sg13g2_buf_1
vsar_src sar_in 0 pwl(0 0 190.3n 0 190.35n {vdd})
xbuf_sar sar sar_in vdd vss sg13g2_buf_1
vconv_src conv_in 0 pwl(0 0 390.3n 0 390.35n {vdd} 550.3n {vdd} 550.35n 0)
xbuf_conv conv conv_in vdd vss sg13g2_buf_1
vsample_src sample_in 0 pwl(0 {vdd} 380.3n {vdd} 380.35n 0 560.3n 0 560.35n {vdd})
xbuf_sample sample sample_in vdd vss sg13g2_buf_1
ven_src en_in 0 {vdd}
xbuf_en enable en_in vdd vss sg13g2_buf_1

* bit trials
* Each bit is set at its rising edge and keeps its value of code_t at the
* next, so top steps against top_ref as in a conversion and every decision
* has a few mV or more.
vb7_src b7_in 0 pwl(0 0 390.3n 0 390.35n {vdd} 410.3n {vdd} 410.35n {vdd * c7})
vb6_src b6_in 0 pwl(0 0 410.3n 0 410.35n {vdd} 430.3n {vdd} 430.35n {vdd * c6})
vb5_src b5_in 0 pwl(0 0 430.3n 0 430.35n {vdd} 450.3n {vdd} 450.35n {vdd * c5})
vb4_src b4_in 0 pwl(0 0 450.3n 0 450.35n {vdd} 470.3n {vdd} 470.35n {vdd * c4})
vb3_src b3_in 0 pwl(0 0 470.3n 0 470.35n {vdd} 490.3n {vdd} 490.35n {vdd * c3})
vb2_src b2_in 0 pwl(0 0 490.3n 0 490.35n {vdd} 510.3n {vdd} 510.35n {vdd * c2})
vb1_src b1_in 0 pwl(0 0 510.3n 0 510.35n {vdd} 530.3n {vdd} 530.35n {vdd * c1})
vb0_src b0_in 0 pwl(0 0 530.3n 0 530.35n {vdd} 550.3n {vdd} 550.35n {vdd * c0})
xbuf_b7 b7 b7_in vdd vss sg13g2_buf_1
xbuf_b6 b6 b6_in vdd vss sg13g2_buf_1
xbuf_b5 b5 b5_in vdd vss sg13g2_buf_1
xbuf_b4 b4 b4_in vdd vss sg13g2_buf_1
xbuf_b3 b3 b3_in vdd vss sg13g2_buf_1
xbuf_b2 b2 b2_in vdd vss sg13g2_buf_1
xbuf_b1 b1 b1_in vdd vss sg13g2_buf_1
xbuf_b0 b0 b0_in vdd vss sg13g2_buf_1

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
* trtol 100 takes a third of the time; on the deck without the conversion, at
* tt, 85 C, 0.65 V, the drift moved from 0.1419 mV (trtol 7) to 0.1404 mV and
* the swap step from 0.585 to 0.599 mV
.option rshunt=1e13 trtol=100

.control
set num_threads=1
save v(hold_a) v(hold_b) v(sel_a) v(vdd) v(cmp_clk) v(track_a) v(track_b) v(top) v(top_ref) v(out)
* the clock's breakpoints set the steps
tran 10n 2.2u

let half = v(vdd)[0] / 2
let dtop = v(top) - v(top_ref)

* a failed meas keeps the value given here, and the check below finds it
let nomeas = 1e30
let sel_h = nomeas
let sel_e = nomeas
let tlast = nomeas
let t_cmp = nomeas
let h_pre = nomeas
let h_open = nomeas
let h_settle = nomeas
let h_conv = nomeas
let h_end = nomeas

* holder at the handover and at the end
meas tran sel_h find v(sel_a) at=195n
meas tran sel_e find v(sel_a) at=2.19u
let holder_a = sel_h gt half
if holder_a
  meas tran tlast when v(track_a)=$&half fall=last from=40n to=190n
else
  meas tran tlast when v(track_b)=$&half fall=last from=40n to=190n
end

* window from the end of the holder's own slot, just before the next strobe
* The comparator's reset kicks both hold nodes up by about 25 mV as its clock
* falls. At tt it has returned 9 ns after the holder's track fall; at ss_cold,
* 0.955 V, the node still sat 3.4 mV high there, so the slot's end is taken
* where the latch is still in reset, 0.2 ns before the next comparator clock.
let t_next = nomeas
let t_from = tlast + 5n
meas tran t_next when v(cmp_clk)=$&half rise=1 from=$&t_from
let t_open = t_next - 0.2n
let t_end = t_open + 2u
let t_settle = 375n
let t_conv = 575n
meas tran t_cmp when v(cmp_clk)=$&half rise=1 from=$&tlast
if holder_a
  meas tran h_pre find v(hold_a) at=$&t_cmp
  meas tran h_open find v(hold_a) at=$&t_open
  meas tran h_settle find v(hold_a) at=$&t_settle
  meas tran h_conv find v(hold_a) at=$&t_conv
  meas tran h_end find v(hold_a) at=$&t_end
else
  meas tran h_pre find v(hold_b) at=$&t_cmp
  meas tran h_open find v(hold_b) at=$&t_open
  meas tran h_settle find v(hold_b) at=$&t_settle
  meas tran h_conv find v(hold_b) at=$&t_conv
  meas tran h_end find v(hold_b) at=$&t_end
end

* smallest input of the eight decisions, just before each strobe
let trial_min = nomeas
let trial_bad = 0
let k = 0
while k < 8
  let t_trial = 399.5n + 20n * k
  let d_trial = nomeas
  meas tran d_trial find dtop at=$&t_trial
  if d_trial ge nomeas
    let trial_bad = nomeas
  end
  if abs(d_trial) lt trial_min
    let trial_min = abs(d_trial)
  end
  let k = k + 1
end
let trial_min_mv = trial_min * 1e3

let failed = 0
foreach name sel_h sel_e tlast t_next t_cmp h_pre h_open h_settle h_conv h_end trial_min trial_bad
  if $name ge nomeas
    echo "measurement $name failed, figures withheld"
    let failed = 1
  end
end
if (sel_h gt half) <> (sel_e gt half)
  echo "holder changed after the handover, figures withheld"
  let failed = 1
end
if t_cmp gt tlast + 2n
  echo "no comparator clock in the holder's slot, figures withheld"
  let failed = 1
end

if failed = 0
  let drift_signed_mv = (h_end - h_open) * 1e3
  let drift_mv = abs(drift_signed_mv)
  let swap_mv = (h_open - h_pre) * 1e3
  let settle_mv = (h_settle - h_open) * 1e3
  let convert_mv = (h_conv - h_settle) * 1e3
  let idle_mv = (h_end - h_conv) * 1e3
  let t_open_ns = t_open * 1e9
  echo "drift_mv = $&drift_mv"
  echo "drift_signed_mv = $&drift_signed_mv"
  echo "swap_mv = $&swap_mv"
  echo "settle_mv = $&settle_mv"
  echo "convert_mv = $&convert_mv"
  echo "idle_mv = $&idle_mv"
  echo "t_open_ns = $&t_open_ns"
  echo "trial_min_mv = $&trial_min_mv"
end
.endc
.end
