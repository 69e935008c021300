dac and comparator code edges

vdd vdd 0 {vdd}

* fixtures
vref_src vref_in 0 {vref}
rref vref_in vref 50
vhold hold_in 0 0.8
rhold_a hold_in hold_a 1k
rhold_b hold_in hold_b 1k
vsar sar_in 0 {vdd}
xsar_drv sar sar_in vdd 0 sg13g2_buf_1
vsample sample_in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xsample_drv sample sample_in vdd 0 sg13g2_buf_2
vclk clk_in 0 pwl(0 0 12n 0 12.05n {vdd})
xclk_drv cmp_clk clk_in vdd 0 sg13g2_buf_2
cw_clk cmp_clk 0 20f

* bits, static for each trial
vb7 b7_in 0 0
vb6 b6_in 0 0
vb5 b5_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0
xb7 b7 b7_in vdd 0 sg13g2_buf_1
xb6 b6 b6_in vdd 0 sg13g2_buf_1
xb5 b5 b5_in vdd 0 sg13g2_buf_1
xb4 b4 b4_in vdd 0 sg13g2_buf_1
xb3 b3 b3_in vdd 0 sg13g2_buf_1
xb2 b2 b2_in vdd 0 sg13g2_buf_1
xb1 b1 b1_in vdd 0 sg13g2_buf_1
xb0 b0 b0_in vdd 0 sg13g2_buf_1

* ain through the buffer, or straight from vdirect when the buffer is off
ven en_in 0 {vdd}
ren en_in en 1k
vin_src in_src 0 0.768
rin in_src in 300
chold in 0 3p
vdirect direct 0 0
rdirect direct ain 1e9
xbias en vbn vdd 0 bias
xbuf in ain ain vbn en vdd 0 buffer

xdac ain top top_ref vref sample b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 dac
xcmp hold_a hold_b top top_ref cmp_clk sar out valid vdd 0 comparator
xout_load out_load out vdd 0 sg13g2_inv_1
xvalid_load valid_load valid vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(ain) v(out) v(valid) v(top) v(top_ref) v(vref_in) v(vdd)
op
let lsb_value = v(vref_in)/256
let vdd_value = v(vdd)
set lsb = "$&lsb_value"
set high_level = "$&vdd_value"
set worst = 0
set worst_dac = 0
set failed = 0

* trial codes: direct drive for 1, 254 and 255, buffer for 128 and 192
foreach code 1 128 192 254 255
  if $code = 128 | $code = 192
    alter ven dc = $high_level
    alter rdirect = 1e9
  else
    alter ven dc = 0
    alter rdirect = 100
  end
  let bits = $code
  foreach bit 7 6 5 4 3 2 1 0
    let level = 0
    if bits >= 2^$bit
      let level = $high_level
      let bits = bits - 2^$bit
    end
    alter vb$bit dc = $&level
  end

  * bisection on the drive, out high while ain is below the threshold
  let target_value = $code * $lsb
  let low_value = target_value - 10m
  let high_value = target_value + 30m
  set target = "$&target_value"
  set low = "$&low_value"
  set high = "$&high_value"
  set ain_low = 0
  set ain_high = 0
  set first = 1
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12
    let drive_value = ($low + $high) / 2
    set drive = "$&drive_value"
    alter vin_src dc = $drive
    alter vdirect dc = $drive
    tran 20p 20n
    meas tran ain_sampled find v(ain) at=2n
    meas tran top_settled find v(top) at=11.9n
    meas tran ref_settled find v(top_ref) at=11.9n
    meas tran decision find v(out) at=19n
    meas tran ready find v(valid) at=19n
    if ready < 0.6
      set failed = 1
    end
    let split = top_settled - ref_settled
    if $first = 1
      set ain_first = "$&ain_sampled"
      set split_first = "$&split"
      set first = 0
    end
    set ain_last = "$&ain_sampled"
    set split_last = "$&split"
    if decision > 0.6
      set low = "$drive"
      set ain_low = "$&ain_sampled"
    else
      set high = "$drive"
      set ain_high = "$&ain_sampled"
    end
    destroy all
  end
  let error_value = (($ain_low + $ain_high) / 2 - $target) * 1000
  echo "edge_mv_$code = $&error_value"
  if abs(error_value) > $worst
    let worst_value = abs(error_value)
    set worst = "$&worst_value"
  end

  * settled top against replica before the comparator fires, without it
  let slope = ($split_last - $split_first) / ($ain_last - $ain_first)
  let dac_value = ($ain_last - $split_last / slope - $target) * 1000
  echo "dac_mv_$code = $&dac_value"
  if abs(dac_value) > $worst_dac
    let worst_value = abs(dac_value)
    set worst_dac = "$&worst_value"
  end
end

* full conversions at both ends, direct drive, one trial per bit
alter ven dc = 0
alter rdirect = 100
foreach drive 0.002 1.022
  alter vdirect dc = $drive
  set code = 0
  foreach bit 7 6 5 4 3 2 1 0
    let trial_value = $code + 2^$bit
    let bits = trial_value
    foreach each 7 6 5 4 3 2 1 0
      let level = 0
      if bits >= 2^$each
        let level = $high_level
        let bits = bits - 2^$each
      end
      alter vb$each dc = $&level
    end
    tran 20p 20n
    meas tran decision find v(out) at=19n
    meas tran ready find v(valid) at=19n
    if ready < 0.6
      set failed = 1
    end
    if decision < 0.6
      set code = "$&trial_value"
    end
    destroy all
  end
  if $drive < 0.5
    echo "code_at_2mv = $code"
  else
    echo "code_at_1022mv = $code"
  end
end

if $failed = 0
  echo "dac_err_mv = $worst_dac"
  echo "edge_err_mv = $worst"
end
.endc
.end
