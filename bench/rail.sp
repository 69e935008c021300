Bench DLDO rail alone, a tuning bench
* Not a sign-off bench: it tunes bench_dldo in seconds. HORDE stands in as its
* rail load, its two 3 pF hold capacitors through 150 ohm and 30 fF of wiring.
* rail_corner.spice (models, .temp, vdd, vldo, kit cells) is written into the
* run folder by make rail, one run a corner.
.include rail_corner.spice
.include dldo.spice
.param istep=0.03 dldo_fall=0

vbench vbench 0 {vdd}
vldo vldo 0 {vldo}

vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk clk clk_s vbench 0 sg13g2_buf_4
cw_clk clk 0 20f

xldo rail clk clk_s trig vldo vbench 0 bench_dldo fall={dldo_fall}
crail rail 0 10n
ibase rail 0 5m
iload rail 0 pwl(0 0 60n 0 160n {istep})

* HORDE's rail load
rsh rail hs 150
csh hs 0 6p
cw_rail rail 0 30f

.option rshunt=1e13

.control
set num_threads=1
save v(rail) v(trig)
foreach fall 0 1
  foreach step 0.01 0.03 0.06
    alterparam dldo_fall = $fall
    alterparam istep = $step
    reset
    tran 0.5n 700n
    let vpre = -1
    let vmin = -1
    let tmin = -1
    meas tran vpre find v(rail) at=60n
    meas tran vmin min v(rail) from=60n to=700n
    let vmin_hi = vmin + 1e-6
    meas tran tmin when v(rail)=$&vmin_hi fall=1 from=60n
    meas tran vend find v(rail) at=700n
    if vpre lt 0 or vmin lt 0 or tmin lt 0
      echo "fall $fall istep $step: a measurement failed"
    else
      let droop_mv = (vpre - vmin) * 1000
      let phase = tmin - 10e-9 - floor((tmin - 10e-9) / 20e-9) * 20e-9
      let min_after_rising = phase lt 10e-9
      let tmin_ns = tmin * 1e9
      echo "fall $fall istep $step: droop_mv = $&droop_mv vpre_v = $&vpre vend_v = $&vend tmin_ns = $&tmin_ns min_after_rising = $&min_after_rising"
    end
    destroy all
  end
end
.endc
.end
