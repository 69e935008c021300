* needs droop_start set, and vdd_h, clk, par_vdd and par_vref in the deck
save v(rail) v(droop_done) v(ready) v(xdut.hold_a) v(xdut.hold_b) v(xdut.sel_a) i(vdd_h)
+ v(xdut.sample) v(xdut.track_a) v(xdut.track_b) v(xdut.cmp_clk) v(xdut.ain)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(par_vdd) v(par_vref) v(clk)
* The last code bit changes on the edge that raises ready, so the run goes on to
* the next falling clk edge, where a user would read the code.
stop when v(ready) > 1.0 when v(clk) < 0.1
run

* a failed meas or let keeps the value given here, and the check below finds it
let nomeas = 1e30
let vdd_v = nomeas
let vref_v = nomeas
let vdd_v = v(par_vdd)[0]
let vref_v = v(par_vref)[0]
let half = vdd_v / 2
let vpre = nomeas
let tdone = nomeas
let tready = nomeas
let vmin = nomeas
let tmin = nomeas
let hold_a = nomeas
let hold_b = nomeas
let sel_a = nomeas
let iavg = nomeas
let tsample = nomeas
let hold_a_s = nomeas
let hold_b_s = nomeas
let sel_s = nomeas
let tlast_a = nomeas
let tlast_b = nomeas
let hold_a_l = nomeas
let hold_b_l = nomeas
let tnext_h = nomeas
let ain_s = nomeas
let cmp_s = nomeas
let tstrobe = nomeas

meas tran vpre find v(rail) at=$&droop_start
meas tran tdone when v(droop_done)=$&half rise=1
meas tran tready when v(ready)=$&half rise=1
meas tran vmin min v(rail) from=$&droop_start to=$&tready
let vmin_hi = vmin + 1e-6
meas tran tmin when v(rail)=$&vmin_hi fall=1 from=$&droop_start
let tdone_hold = tdone + 8.5e-9
meas tran hold_a find v(xdut.hold_a) at=$&tdone_hold
meas tran hold_b find v(xdut.hold_b) at=$&tdone_hold
meas tran sel_a find v(xdut.sel_a) at=$&tdone_hold
meas tran iavg avg i(vdd_h) from=5n to=$&tready

* the DAC samples where sample falls; the holder's last sample is its last track fall before
* The held value is read at the end of that slot, 0.2 ns before the next comparator
* clock, while the latch is still in reset. The reset kicks both hold nodes up by
* about 25 mV, and at ss_cold, 0.955 V, it had not returned 9 ns after the fall.
meas tran tsample when v(xdut.sample)=$&half fall=1 from=$&tdone
meas tran hold_a_s find v(xdut.hold_a) at=$&tsample
meas tran hold_b_s find v(xdut.hold_b) at=$&tsample
meas tran sel_s find v(xdut.sel_a) at=$&tsample
meas tran tlast_a when v(xdut.track_a)=$&half fall=last from=$&droop_start to=$&tsample
meas tran tlast_b when v(xdut.track_b)=$&half fall=last from=$&droop_start to=$&tsample
let tlast_h = tlast_b
if sel_s gt half
  let tlast_h = tlast_a
end
let tfrom_h = tlast_h + 5e-9
meas tran tnext_h when v(xdut.cmp_clk)=$&half rise=1 from=$&tfrom_h
let tend_h = tnext_h - 0.2e-9
meas tran hold_a_l find v(xdut.hold_a) at=$&tend_h
meas tran hold_b_l find v(xdut.hold_b) at=$&tend_h
meas tran ain_s find v(xdut.ain) at=$&tsample

* SAR-pair strobes from the DAC's sampling to ready, counted on the samples
meas tran cmp_s find v(xdut.cmp_clk) at=$&tsample
meas tran tstrobe when v(xdut.cmp_clk)=$&half rise=1 from=$&tsample
let npts = length(time)
let cmp_high = v(xdut.cmp_clk) gt half
let in_conv = (time gt tsample) and (time lt tready)
let cmp_rise = cmp_high[1,npts-1] * (1 - cmp_high[0,npts-2]) * in_conv[1,npts-1]
let sar_strobes = floor(mean(cmp_rise) * length(cmp_rise) + 0.5)

let failed = 0
foreach name vdd_v vref_v vpre tdone tready vmin tmin hold_a hold_b sel_a iavg tsample hold_a_s hold_b_s sel_s tlast_a tlast_b hold_a_l hold_b_l tnext_h ain_s cmp_s tstrobe
  if $name ge nomeas
    echo "measurement $name failed, figures withheld"
    let failed = 1
  end
end

* code where the run stopped, every bit settled
* A run that ends without the stop (no clk, too short a run) would read a later code.
let last = length(v(ready)) - 1
let ready_end = 0
let clk_end = nomeas
let ready_end = v(ready)[last]
let clk_end = v(clk)[last]
if ready_end le 1.0 or clk_end ge 0.1
  echo "run did not stop on the falling clk after ready, figures withheld"
  let failed = 1
end
foreach bit code0 code1 code2 code3 code4 code5 code6 code7
  let level = nomeas
  let level = v($bit)[last] / vdd_v
  if level ge nomeas
    echo "$bit missing, figures withheld"
    let failed = 1
  end
  if level gt 0.1 and level lt 0.9
    echo "$bit not settled at the end of the run, figures withheld"
    let failed = 1
  end
end
let code = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
let code = code + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half)
let code = code + 32 * (v(code5)[last] gt half) + 64 * (v(code6)[last] gt half)
let code = code + 128 * (v(code7)[last] gt half)
let vcode = (code + 0.5) * vref_v / 256

let held = hold_b
if sel_a gt half
  let held = hold_a
end
let held_s = hold_b_s
let held_l = hold_b_l
if sel_s gt half
  let held_s = hold_a_s
  let held_l = hold_a_l
end
let droop_mv = (vpre - vmin) * 1000
let stored_error_mv = abs(held - vmin) * 1000
let done_delay_ns = (tdone - tmin) * 1e9
let code_error_mv = abs(vcode - vmin) * 1000
let idd_avg_ua = -iavg * 1e6
let stored_signed_mv = (held - vmin) * 1000
let code_signed_mv = (vcode - vmin) * 1000
let conversion_error_mv = (vcode - held_s) * 1000
let hold_loss_mv = (held_s - held_l) * 1000
let buffer_error_mv = (ain_s - held_s) * 1000
let converter_error_mv = (vcode - ain_s) * 1000
* low from the DAC's sampling to the first strobe after it; 0 if high as it samples
let strobe_quiet_ns = (tstrobe - tsample) * 1e9
if cmp_s gt half
  let strobe_quiet_ns = 0
end

* minimum after a rising (1) or a falling (0) clk edge
let phase = tmin - 10e-9 - floor((tmin - 10e-9) / 20e-9) * 20e-9
let min_after_rising = phase lt 10e-9

