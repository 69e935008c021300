HORDE capture of a PWL rail with its minimum between samples
.include ../spice/horde.spice
.param depth=0.3
.param delay=5
.param fall_edge=0
.param recovery=5
.param shape=0
.param span=300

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

* flat bottom, shape 1 parabola, 2 raised cosine: symmetric about the minimum, span ns from
* the start of the fall to the minimum, which lies delay ns after the first edge that lets the
* fall start at 60 ns or later
* PWL chords: the chord slope of a parabola is its slope at the chord's middle.
.func gshape(u) {shape == 2 ? (1 - cos(3.14159265*u))/2 : u*u}
.param tflat={10.05e-9 + 20e-9*ceil((span + 50)/20) + 10e-9*fall_edge + delay*1e-9}
.param tsp={span*1e-9}
.param vbot={vtop - depth}
.param uflat_trig={shape == 2 ? acos(0.05/depth - 1)/3.14159265 : sqrt(1 - 0.025/depth)}

* regulator output through its source impedance into the rail's decoupling
* Board-level parts, as in the hold bench: 0.5 ohm into 1 nF rounds the corner within
* 0.5 ns. A 0.05 ohm source into 10 nF failed every operating point at ss_cold.
.if (shape == 0)
vrail_src rail_src 0 pwl(0 {vtop} 60n {vtop} {tlow} {vtop - depth} {tback} {vtop})
.else
vrail_src rail_src 0 pwl(0 {vtop} {tflat-tsp*1} {vbot+depth*gshape(1)}
+ {tflat-tsp*0.9} {vbot+depth*gshape(0.9)} {tflat-tsp*0.8} {vbot+depth*gshape(0.8)}
+ {tflat-tsp*0.7} {vbot+depth*gshape(0.7)} {tflat-tsp*0.6} {vbot+depth*gshape(0.6)}
+ {tflat-tsp*0.5} {vbot+depth*gshape(0.5)} {tflat-tsp*0.4} {vbot+depth*gshape(0.4)}
+ {tflat-tsp*0.3} {vbot+depth*gshape(0.3)} {tflat-tsp*0.25} {vbot+depth*gshape(0.25)}
+ {tflat-tsp*0.2} {vbot+depth*gshape(0.2)} {tflat-tsp*0.16} {vbot+depth*gshape(0.16)}
+ {tflat-tsp*0.13} {vbot+depth*gshape(0.13)} {tflat-tsp*0.1} {vbot+depth*gshape(0.1)}
+ {tflat-tsp*0.08} {vbot+depth*gshape(0.08)} {tflat-tsp*0.06} {vbot+depth*gshape(0.06)}
+ {tflat-tsp*0.04} {vbot+depth*gshape(0.04)} {tflat-tsp*0.02} {vbot+depth*gshape(0.02)}
+ {tflat} {vbot} {tflat+tsp*0.02} {vbot+depth*gshape(0.02)}
+ {tflat+tsp*0.04} {vbot+depth*gshape(0.04)} {tflat+tsp*0.06} {vbot+depth*gshape(0.06)}
+ {tflat+tsp*0.08} {vbot+depth*gshape(0.08)} {tflat+tsp*0.1} {vbot+depth*gshape(0.1)}
+ {tflat+tsp*0.13} {vbot+depth*gshape(0.13)} {tflat+tsp*0.16} {vbot+depth*gshape(0.16)}
+ {tflat+tsp*0.2} {vbot+depth*gshape(0.2)} {tflat+tsp*0.25} {vbot+depth*gshape(0.25)}
+ {tflat+tsp*0.3} {vbot+depth*gshape(0.3)} {tflat+tsp*0.4} {vbot+depth*gshape(0.4)}
+ {tflat+tsp*0.5} {vbot+depth*gshape(0.5)} {tflat+tsp*0.6} {vbot+depth*gshape(0.6)}
+ {tflat+tsp*0.7} {vbot+depth*gshape(0.7)} {tflat+tsp*0.8} {vbot+depth*gshape(0.8)}
+ {tflat+tsp*0.9} {vbot+depth*gshape(0.9)} {tflat+tsp*1} {vbot+depth*gshape(1)})
.endif
rsrc rail_src rail 0.5
crail rail 0 1n

* 25 mV out-of-regulation flag, registered on clk
* No reset, so its slave latch has no DC state; with RESET_B on rst_n the tt operating point
* with the co-simulated controller failed.
.if (shape == 0)
vtrig_d trig_d 0 pwl(0 0 {ttrig} 0 {ttrig + 0.1e-9} {vdd})
.else
vtrig_d trig_d 0 pwl(0 0 {tflat - tsp*uflat_trig} 0 {tflat - tsp*uflat_trig + 0.1e-9} {vdd})
.endif
xtrig_ff trig_q trig_qn clk trig_d vbench vbench 0 sg13g2_dfrbp_1
xtrig trig trig_q vbench 0 sg13g2_buf_1

xdut vdd 0 rail vref clk rst_n enable arm trig droop_done ready timeout
+ code7 code6 code5 code4 code3 code2 code1 code0 horde

* reltol and rshunt as in the droop deck
.option reltol=1e-3
.option rshunt=1e13
* flat shapes end later, the run stops at ready
.if (shape == 0)
.tran 0.5n 1.2u
.else
.tran 0.5n 1.6u
.endif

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

* slot verdicts against the rail at the two sample instants, edges up to droop_done
* judged_higher_min_mv < 0: a lower fresh sample was judged higher
* judged_lower_max_mv > 0: a higher fresh sample was judged lower
let hi_min = 1
let lo_max = -1
let slot_t = 70.05e-9
let t_end = tdone - 1e-9
if failed ne 0
  let t_end = 0
end
while slot_t lt t_end
  let t_pre = slot_t - 0.5e-9
  let t_post = slot_t + 9.5e-9
  let s_pre = nomeas
  let s_post = nomeas
  let tf = nomeas
  let th = nomeas
  meas tran s_pre find v(xdut.sel_a) at=$&t_pre
  meas tran s_post find v(xdut.sel_a) at=$&t_post
  if s_pre gt half
    meas tran tf when v(xdut.track_b)=$&half fall=1 from=$&slot_t to=$&t_post
    meas tran th when v(xdut.track_a)=$&half fall=last from=$&droop_start to=$&slot_t
  else
    meas tran tf when v(xdut.track_a)=$&half fall=1 from=$&slot_t to=$&t_post
    meas tran th when v(xdut.track_b)=$&half fall=last from=$&droop_start to=$&slot_t
  end
  if tf lt nomeas
    if th lt nomeas
      meas tran vf find v(rail) at=$&tf
      meas tran vh find v(rail) at=$&th
      let d = vf - vh
      if abs(s_post - s_pre) gt half
        if d gt lo_max
          let lo_max = d
        end
      else
        if d lt hi_min
          let hi_min = d
        end
      end
    end
  end
  let slot_t = slot_t + 10e-9
end
let judged_higher_min_mv = hi_min * 1000
let judged_lower_max_mv = lo_max * 1000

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
  echo "judged_higher_min_mv = $&judged_higher_min_mv"
  echo "judged_lower_max_mv = $&judged_lower_max_mv"
end
.endc
.end
