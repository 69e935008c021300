HORDE droop capture on the bench DLDO rail
.include ../spice/horde.spice
.include dldo.spice
.param dldo_fall=0

* supplies: HORDE's vdd alone is measured
vdd_h vdd 0 {vdd}
vbench vbench 0 {vdd}
vldo vldo 0 {vldo}
vref_src vref_s 0 {vref}
rref vref_s vref 5
vpar_vdd par_vdd 0 {vdd}
vpar_vref par_vref 0 {vref}
vpar_istep par_istep 0 {istep}

* clock and controls through bench buffers
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk clk clk_s vbench 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 2n 0 2.2n {vdd})
xrst rst_n rst_s vbench 0 sg13g2_buf_1
ven en_s 0 {vdd}
xen enable en_s vbench 0 sg13g2_buf_1
varm arm_s 0 pwl(0 0 5n 0 5.2n {vdd} 120n {vdd} 120.2n 0)
xarm arm arm_s vbench 0 sg13g2_buf_1

* bench rail: 10 nF, DLDO pass array, base load and the step
xldo rail clk clk_s trig vldo vbench 0 bench_dldo fall={dldo_fall}
crail rail 0 10n
ibase rail 0 5m
iload rail 0 pwl(0 0 60n 0 160n {istep})
* The accumulator integrates exactly at DC, which leaves it free in the operating
* point: ngspice fell back to a transient start, which failed at ss_cold with the
* kit-cell controller. 2.5 is the 5 mA base load on 2 mA units.
.nodeset v(xldo.nacc)=2.5 v(xldo.nheld)=2.5 v(xldo.es)=0

xdut vdd 0 rail vref clk rst_n enable arm trig droop_done ready timeout
+ code7 code6 code5 code4 code3 code2 code1 code0 horde

* reltol 1e-3 halves the run time; hold and buffer nodes agreed with 1e-4 within 0.1 mV
.option reltol=1e-3
* the operating point fails at ss_cold (NaN on every node) without a shunt
.option rshunt=1e13
.tran 0.5n 1.2u

.control
set num_threads=1
save v(rail) v(droop_done) v(ready) v(xdut.hold_a) v(xdut.hold_b) v(xdut.sel_a) i(vdd_h)
+ v(xdut.sample) v(xdut.track_a) v(xdut.track_b)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(par_vdd) v(par_vref) v(par_istep)
stop when v(ready) > 1.0
run

let vdd_v = v(par_vdd)[0]
let vref_v = v(par_vref)[0]
let half = vdd_v / 2

* a failed meas keeps the value given here, and the check below finds it
let nomeas = 1e30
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

meas tran vpre find v(rail) at=60n
meas tran tdone when v(droop_done)=$&half rise=1
meas tran tready when v(ready)=$&half rise=1
meas tran vmin min v(rail) from=60n to=$&tready
let vmin_hi = vmin + 1e-6
meas tran tmin when v(rail)=$&vmin_hi fall=1 from=60n
let tdone_hold = tdone + 8.5e-9
meas tran hold_a find v(xdut.hold_a) at=$&tdone_hold
meas tran hold_b find v(xdut.hold_b) at=$&tdone_hold
meas tran sel_a find v(xdut.sel_a) at=$&tdone_hold
meas tran iavg avg i(vdd_h) from=5n to=$&tready

* the DAC samples where sample falls; the holder's last sample is its last track fall before
* The held value is read 9 ns after that fall, at the end of its slot, once the
* comparator's kick has returned; 0.2 to 0.5 ns after the fall the kick is already
* on the node.
meas tran tsample when v(xdut.sample)=$&half fall=1 from=$&tdone
meas tran hold_a_s find v(xdut.hold_a) at=$&tsample
meas tran hold_b_s find v(xdut.hold_b) at=$&tsample
meas tran sel_s find v(xdut.sel_a) at=$&tsample
meas tran tlast_a when v(xdut.track_a)=$&half fall=last from=60n to=$&tsample
meas tran tlast_b when v(xdut.track_b)=$&half fall=last from=60n to=$&tsample
let tlast_a_l = tlast_a + 9e-9
let tlast_b_l = tlast_b + 9e-9
meas tran hold_a_l find v(xdut.hold_a) at=$&tlast_a_l
meas tran hold_b_l find v(xdut.hold_b) at=$&tlast_b_l

let failed = 0
foreach name vpre tdone tready vmin tmin hold_a hold_b sel_a iavg tsample hold_a_s hold_b_s sel_s tlast_a tlast_b hold_a_l hold_b_l
  if $name ge nomeas
    echo "measurement $name failed, figures withheld"
    let failed = 1
  end
end

* code at the end of the run
let last = length(v(ready)) - 1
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

* the 10 and 60 mA steps must reach the ends of the range
let istep_v = v(par_istep)[0]
let low = 45
let high = 350
if istep_v lt 0.015
  let high = 60
end
if istep_v gt 0.055
  let low = 330
end

* minimum after a rising (1) or a falling (0) clk edge
let phase = tmin - 10e-9 - floor((tmin - 10e-9) / 20e-9) * 20e-9
let min_after_rising = phase lt 10e-9

if failed eq 0
  echo "droop_mv = $&droop_mv"
  if droop_mv ge low and droop_mv le high
    echo "stored_error_mv = $&stored_error_mv"
    echo "done_delay_ns = $&done_delay_ns"
    echo "code_error_mv = $&code_error_mv"
    echo "idd_avg_ua = $&idd_avg_ua"
  else
    echo "droop outside $&low to $&high mV, figures withheld"
  end
  echo "stored_signed_mv = $&stored_signed_mv"
  echo "code_signed_mv = $&code_signed_mv"
  echo "conversion_error_mv = $&conversion_error_mv"
  echo "hold_loss_mv = $&hold_loss_mv"
  echo "code = $&code"
  echo "min_after_rising = $&min_after_rising"
  echo "rail_min_v = $&vmin"
  echo "held_v = $&held"
end
.endc
.end
