capture slot timing with the comparator

* At ss and -40 C the operating point of these blocks together can reach NaN.
* Starting from gmin stepping, with a shunt on the leakage-only nodes, avoids it.
.option noopiter rshunt=1e13

vdd vdd 0 {vdd}
vss vss 0 0

* clock and controller outputs through kit cells
* Rising edges at 30 ns + k 20 ns. cap_en and sar move 0.3 ns after a rising
* edge, as the controller's registers do; sar rises one clock before cap_en
* falls, as at the end of a capture.
vclk_src clk_in 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
xclk_buf clk clk_in vdd vss sg13g2_buf_4
cw_clk clk vss 20f
vcap_src cap_in 0 pwl(0 0 30.3n 0 30.35n {vdd} 250.3n {vdd} 250.35n 0 370.3n 0 370.35n {vdd}
+ 650.3n {vdd} 650.35n 0 690.3n 0 690.35n {vdd} 970.3n {vdd} 970.35n 0)
xcap_buf cap_en cap_in vdd vss sg13g2_buf_1
vsar_src sar_in 0 pwl(0 0 230.3n 0 230.35n {vdd} 330.3n {vdd} 330.35n 0)
xsar_buf sar sar_in vdd vss sg13g2_buf_1

* rail, one level a slot, stepped halfway between edges
* Slots 1 to 5 step by 2 mV near 0.95 V, where the comparator decides slowest
* within the converted range; hold nodes then differ by 1 mV or more.
vrail rail_step 0 pwl(0 0.950 35n 0.950 35.1n 0.948 45n 0.948 45.1n 0.950 55n 0.950 55.1n 0.946
+ 65n 0.946 65.1n 0.948 75n 0.948 75.1n 0.944 85n 0.944 85.1n 0.800 95n 0.800 95.1n 0.790
+ 105n 0.790 105.1n 0.795 115n 0.795 115.1n 0.788 125n 0.788 125.1n 0.786 135n 0.786 135.1n 0.787
+ 145n 0.787 145.1n 0.785 155n 0.785 155.1n 0.760 165n 0.760 165.1n 0.758 175n 0.758 175.1n 0.759
+ 185n 0.759 185.1n 0.761 195n 0.761 195.1n 0.757 205n 0.757 205.1n 0.800 215n 0.800 215.1n 0.756
+ 225n 0.756 225.1n 0.770 235n 0.770 235.1n 0.755 245n 0.755 245.1n 0.754
+ 365n 0.75400 365.1n 0.95000 375n 0.95000 375.1n 0.94500 385n 0.94500 385.1n 0.94560
+ 395n 0.94560 395.1n 0.94555 405n 0.94555 405.1n 0.94550 415n 0.94550 415.1n 0.94545
+ 425n 0.94545 425.1n 0.94540 435n 0.94540 435.1n 0.94535 445n 0.94535 445.1n 0.94530
+ 455n 0.94530 455.1n 0.94525 465n 0.94525 465.1n 0.94520 475n 0.94520 475.1n 0.94515
+ 485n 0.94515 485.1n 0.94510 495n 0.94510 495.1n 0.94505 505n 0.94505 505.1n 0.94500
+ 515n 0.94500 515.1n 0.94495 525n 0.94495 525.1n 0.94490 535n 0.94490 535.1n 0.94485
+ 545n 0.94485 545.1n 0.94480 555n 0.94480 555.1n 0.94475 565n 0.94475 565.1n 0.94470
+ 575n 0.94470 575.1n 0.94465 585n 0.94465 585.1n 0.94460 595n 0.94460 595.1n 0.94455
+ 605n 0.94455 605.1n 0.94450 615n 0.94450 615.1n 0.94445 625n 0.94445 625.1n 0.94440
+ 635n 0.94440 635.1n 0.95000 685n 0.95000 685.1n 0.95000 695n 0.95000 695.1n 0.94500
+ 705n 0.94500 705.1n 0.94000 715n 0.94000 715.1n 0.94060 725n 0.94060 725.1n 0.94055
+ 735n 0.94055 735.1n 0.94050 745n 0.94050 745.1n 0.94045 755n 0.94045 755.1n 0.94040
+ 765n 0.94040 765.1n 0.94035 775n 0.94035 775.1n 0.94030 785n 0.94030 785.1n 0.94025
+ 795n 0.94025 795.1n 0.94020 805n 0.94020 805.1n 0.94015 815n 0.94015 815.1n 0.94010
+ 825n 0.94010 825.1n 0.94005 835n 0.94005 835.1n 0.94000 845n 0.94000 845.1n 0.93995
+ 855n 0.93995 855.1n 0.93990 865n 0.93990 865.1n 0.93985 875n 0.93985 875.1n 0.93980
+ 885n 0.93980 885.1n 0.93975 895n 0.93975 895.1n 0.93970 905n 0.93970 905.1n 0.93965
+ 915n 0.93965 915.1n 0.93960 925n 0.93960 925.1n 0.93955 935n 0.93955 935.1n 0.93950
+ 945n 0.93950 945.1n 0.93945 955n 0.93945 955.1n 0.93940 965n 0.93940 965.1n 0.95000)

* rail decoupling and sample_hold with the buffer input as its mux load
rrail_src rail_step rail 1
xcrail rail vss cap_cmim w=100u l=100u
xsh rail hold_a hold_b buf_in track_a track_b sel_a vdd vss sample_hold
cbuf_in buf_in vss 60f

* dac top plate and replica, top 6 mV above
vtop_src top_src 0 1.030
vref_src ref_src 0 1.024
rtop top_src top 10k
rref ref_src top_ref 10k
xctop top vss cap_cmim w=36.5u l=36.5u
xcref top_ref vss cap_cmim w=36.5u l=36.5u

* blocks on their own supply branches
vmeas_ct vdd vdd_ct 0
vmeas_cmp vdd vdd_cmp 0
xtiming clk cap_en sar sar out valid track_a track_b cmp_clk sel_a higher vdd_ct vss capture_timing
xcmp hold_a hold_b top top_ref cmp_clk sar out valid vdd_cmp vss comparator

* controller input
xload_higher load_higher higher vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(clk) v(cap_en) v(sar) v(track_a) v(track_b) v(cmp_clk) v(sel_a) v(higher)
+ v(out) v(valid) v(hold_a) v(hold_b) i(vmeas_ct) i(vmeas_cmp)
tran 0.1n 980n
meas tran sim_end find v(clk) at=349n

* supply current over six clock periods of capture
meas tran i_ct avg i(vmeas_ct) from=110n to=230n
meas tran i_cmp avg i(vmeas_cmp) from=110n to=230n
let idd_ua = (i_ct + i_cmp) * 1e6

* capture slots, slot 0 samples one rail level on both branches and is skipped
let ran = 0 * abs(sim_end)
let slot_errors = ran
let aperture_rise = ran
let aperture_fall = ran
let cmp_max = ran
let update_max = ran
let min_diff = ran + 1
let cases = vector(8) * 0
let s = 1
while s <= 19
  let t_nom = 30n + 10n * s
  let t_lo = t_nom - 1n
  let t_hi = t_nom + 9.5n
  let t_pre = t_nom - 0.2n
  let rising = 1 - (s - 2 * floor(s / 2))
  if rising = 1
    meas tran t_edge when v(clk)=0.6 rise=1 from=$&t_lo to=$&t_hi
  else
    meas tran t_edge when v(clk)=0.6 fall=1 from=$&t_lo to=$&t_hi
  end
  meas tran t_cmp when v(cmp_clk)=0.6 rise=1 from=$&t_lo to=$&t_hi
  meas tran ha find v(hold_a) at=t_cmp
  meas tran hb find v(hold_b) at=t_cmp
  meas tran sel_pre find v(sel_a) at=$&t_pre
  meas tran higher_pre find v(higher) at=$&t_pre
  meas tran sel_post find v(sel_a) at=$&t_hi
  meas tran higher_post find v(higher) at=$&t_hi
  let held_a = sel_pre gt 0.6
  let new_a = sel_post gt 0.6
  let higher_new = higher_post gt 0.6
  let expect_a = ha lt hb
  let expect_higher = 1 - abs(expect_a - held_a)
  if new_a <> expect_a
    let slot_errors = slot_errors + 1
  end
  if higher_new <> expect_higher
    let slot_errors = slot_errors + 1
  end
  if abs(ha - hb) < min_diff
    let min_diff = abs(ha - hb)
  end
  let case = 4 * rising + 2 * held_a + expect_higher
  let cases[case] = 1

  * aperture on the branch that sampled
  if held_a
    meas tran t_track when v(track_b)=0.6 fall=1 from=$&t_lo to=$&t_hi
  else
    meas tran t_track when v(track_a)=0.6 fall=1 from=$&t_lo to=$&t_hi
  end
  let aperture = t_track - t_edge
  if rising
    if aperture > aperture_rise
      let aperture_rise = aperture
    end
  else
    if aperture > aperture_fall
      let aperture_fall = aperture
    end
  end
  if t_cmp - t_edge > cmp_max
    let cmp_max = t_cmp - t_edge
  end

  * update time of whichever output moved
  if new_a <> held_a
    meas tran t_sel when v(sel_a)=0.6 cross=1 from=$&t_edge to=$&t_hi
    if t_sel - t_edge > update_max
      let update_max = t_sel - t_edge
    end
  end
  let higher_old = higher_pre gt 0.6
  if higher_new <> higher_old
    meas tran t_higher when v(higher)=0.6 cross=1 from=$&t_edge to=$&t_hi
    if t_higher - t_edge > update_max
      let update_max = t_higher - t_edge
    end
  end

  * the holder never tracks, the other branch tracks again before the next edge
  let t_from = t_edge + 0.6n
  let t_next = t_nom + 9.9n
  let t_late = t_nom + 9.5n
  if new_a
    meas tran holder_track max v(track_a) from=$&t_from to=$&t_next
    meas tran other_track find v(track_b) at=$&t_late
  else
    meas tran holder_track max v(track_b) from=$&t_from to=$&t_next
    meas tran other_track find v(track_a) at=$&t_late
  end
  if holder_track > 0.2
    let slot_errors = slot_errors + 1
  end
  if other_track < 0.6
    let slot_errors = slot_errors + 1
  end
  let s = s + 1
end
let slot_cases = mean(cases) * 8

* idle, then the handover with cap_en and sar both high, hold and sar mode,
* then idle again
let mode_errors = ran
meas tran idle_ta min v(track_a) from=5n to=30n
meas tran idle_tb min v(track_b) from=5n to=30n
meas tran idle_cmp max v(cmp_clk) from=0 to=30n
meas tran idle_sel find v(sel_a) at=29n
meas tran sar_ta max v(track_a) from=231n to=330n
meas tran sar_tb max v(track_b) from=231n to=330n
meas tran sar_sel_start find v(sel_a) at=232n
meas tran sar_sel_end find v(sel_a) at=330n
meas tran end_ta find v(track_a) at=345n
meas tran end_tb find v(track_b) at=345n
meas tran end_sel find v(sel_a) at=345n
if idle_ta < 0.6 | idle_tb < 0.6 | idle_cmp > 0.6 | idle_sel < 0.6
  let mode_errors = mode_errors + 1
end
if sar_ta > 0.6 | sar_tb > 0.6 | abs(sar_sel_end - sar_sel_start) > 0.6
  let mode_errors = mode_errors + 1
end
if end_ta < 0.6 | end_tb < 0.6 | end_sel < 0.6
  let mode_errors = mode_errors + 1
end
let k = 0
while k < 5
  let t_fall_pulse = 241.5n + 20n * k
  let t_rise_quiet = 251.5n + 20n * k
  let t_read = 244n + 20n * k
  meas tran cmp_after_fall find v(cmp_clk) at=$&t_fall_pulse
  meas tran cmp_after_rise find v(cmp_clk) at=$&t_rise_quiet
  meas tran sar_out find v(out) at=$&t_read
  if cmp_after_fall < 0.6 | cmp_after_rise > 0.6 | sar_out < 0.6
    let mode_errors = mode_errors + 1
  end
  let k = k + 1
end

* decision bias, two captures on a flat holder at 0.945 and 0.940 V
* The fresh samples step from 0.6 mV above the holder's rail level down to
* 0.6 mV below it, 0.05 mV a slot, and the first one judged lower sets the
* flip point. Branch b holds in the first capture and branch a in the second.
let bias_errors = ran
let bias_worst = ran
let capture = 0
while capture < 2
  let t_first = 390n + 330n * capture
  let found = 0
  let k = 0
  while k < 25
    let t_pre = t_first + 10n * k - 0.2n
    let t_post = t_first + 10n * k + 9.5n
    meas tran bias_sel_pre find v(sel_a) at=$&t_pre
    meas tran bias_sel_post find v(sel_a) at=$&t_post
    if found = 0
      if abs(bias_sel_post - bias_sel_pre) > 0.6
        let found = k + 1
      end
    end
    let k = k + 1
  end
  meas tran bias_holder find v(sel_a) at=$&t_first
  let holder_ok = abs((bias_holder gt 0.6) - capture) lt 0.5
  if found < 2 | holder_ok = 0
    let bias_errors = bias_errors + 1
  else
    let flip_mv = 0.6 - 0.05 * (found - 1) + 0.025
    if abs(flip_mv) > abs(bias_worst)
      let bias_worst = flip_mv
    end
    if capture = 0
      let flip_b_holds = flip_mv
    else
      let flip_a_holds = flip_mv
    end
  end
  let capture = capture + 1
end
let decision_bias_mv = 0 - bias_worst

let aperture_rise_ns = aperture_rise * 1e9
let aperture_fall_ns = aperture_fall * 1e9
let cmp_ns = cmp_max * 1e9
let update_ns = update_max * 1e9
let min_diff_mv = min_diff * 1e3
echo "aperture_rise_ns = $&aperture_rise_ns"
echo "aperture_fall_ns = $&aperture_fall_ns"
echo "cmp_ns = $&cmp_ns"
echo "update_ns = $&update_ns"
echo "slot_errors = $&slot_errors"
echo "slot_cases = $&slot_cases"
echo "mode_errors = $&mode_errors"
echo "min_diff_mv = $&min_diff_mv"
echo "idd_ua = $&idd_ua"
echo "bias_errors = $&bias_errors"
if bias_errors = 0
  let bias_b_holds_mv = 0 - flip_b_holds
  let bias_a_holds_mv = 0 - flip_a_holds
  echo "bias_b_holds_mv = $&bias_b_holds_mv"
  echo "bias_a_holds_mv = $&bias_a_holds_mv"
  echo "decision_bias_mv = $&decision_bias_mv"
end
.endc
.end
