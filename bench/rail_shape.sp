HORDE capture of a PWL rail with its minimum between samples
.include ../spice/horde.spice
.param depth=0.3
.param delay=5
.param fall_edge=0
.param recovery=5

* supplies: HORDE's vdd alone is measured
vdd_h vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 5
vpar_vdd par_vdd 0 {vdd}
vpar_vref par_vref 0 {vref}

* clock and controls through bench buffers
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk clk clk_s vbench 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 2n 0 2.2n {vdd})
xrst rst_n rst_s vbench 0 sg13g2_buf_1
ven en_s 0 {vdd}
xen enable en_s vbench 0 sg13g2_buf_1
varm arm_s 0 pwl(0 0 5n 0 5.2n {vdd} 120n {vdd} 120.2n 0)
xarm arm arm_s vbench 0 sg13g2_buf_1

* rail shape: linear fall from 60 ns, minimum delay ns after a clk edge, recovery in mV/ns
* Clock edges cross mid-swing at 10.05 ns plus multiples of 10 ns, rising first.
.param vtop=1.0
.param tlow={170.05e-9+10e-9*fall_edge+delay*1e-9}
.param tback={tlow+depth/(recovery*1e6)}
.param ttrig={60e-9+(tlow-60e-9)*0.025/depth}

* regulator output through its source impedance into the rail's decoupling
* Board-level parts, as in the hold bench: 0.5 ohm into 1 nF rounds the corner within
* 0.5 ns. A 0.05 ohm source into 10 nF failed every operating point at ss_cold.
vrail_src rail_src 0 pwl(0 {vtop} 60n {vtop} {tlow} {vtop - depth} {tback} {vtop})
rsrc rail_src rail 0.5
crail rail 0 1n

* 25 mV out-of-regulation flag, registered on clk
* No reset, so its slave latch has no DC state; with RESET_B on rst_n the tt operating point
* with the co-simulated controller failed.
vtrig_d trig_d 0 pwl(0 0 {ttrig} 0 {ttrig + 0.1e-9} {vdd})
xtrig_ff trig_q trig_qn clk trig_d vbench vbench 0 sg13g2_dfrbp_1
xtrig trig trig_q vbench 0 sg13g2_buf_1

xdut vdd 0 rail vref clk rst_n enable arm trig droop_done ready timeout
+ code7 code6 code5 code4 code3 code2 code1 code0 horde

* reltol and rshunt as in the droop deck
.option reltol=1e-3
.option rshunt=1e13
.tran 0.5n 1.2u

.control
set num_threads=1
let droop_start = 60e-9
.include capture_measure.spice

.include best_sample.spice

let sampling_loss_mv = (best - vmin) * 1000
let code_error_sample_mv = abs(vcode - best) * 1000
let code_sample_signed_mv = (vcode - best) * 1000
let stored_error_sample_mv = abs(held - best) * 1000
let min_after_sample_ns = (tmin - tprev) * 1e9
let tmin_ns = tmin * 1e9

if failed eq 0
  echo "droop_mv = $&droop_mv"
  echo "rail_min_v = $&vmin"
  echo "best_sample_v = $&best"
  echo "held_v = $&held"
  echo "code = $&code"
  echo "code_error_mv = $&code_error_mv"
  echo "code_error_sample_mv = $&code_error_sample_mv"
  echo "code_signed_mv = $&code_signed_mv"
  echo "code_sample_signed_mv = $&code_sample_signed_mv"
  echo "sampling_loss_mv = $&sampling_loss_mv"
  echo "stored_error_mv = $&stored_error_mv"
  echo "stored_error_sample_mv = $&stored_error_sample_mv"
  echo "conversion_error_mv = $&conversion_error_mv"
  echo "done_delay_ns = $&done_delay_ns"
  echo "tmin_ns = $&tmin_ns"
  echo "min_after_sample_ns = $&min_after_sample_ns"
  echo "min_after_rising = $&min_after_rising"
  echo "samples = $&samples"
end
.endc
.end
