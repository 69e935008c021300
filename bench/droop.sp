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
* The operating point fails at ss_cold (NaN on every node) without a shunt, and at
* tt with the co-simulated controller on the drawn core at 1e13.
.option rshunt=1e12
.tran 0.5n 1.2u

.control
set num_threads=1
* droop start for the shared measurements
let droop_start = 60e-9
save v(par_istep)
.include capture_measure.spice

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
  echo "buffer_error_mv = $&buffer_error_mv"
  echo "converter_error_mv = $&converter_error_mv"
  echo "sar_strobes = $&sar_strobes"
  echo "strobe_quiet_ns = $&strobe_quiet_ns"
  echo "hold_loss_mv = $&hold_loss_mv"
  echo "code = $&code"
  echo "min_after_rising = $&min_after_rising"
  echo "rail_min_v = $&vmin"
  echo "held_v = $&held"
end
.endc
.end
