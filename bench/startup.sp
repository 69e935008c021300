bias start-up from a supply ramp and enable toggles

* supply ramp over 1 us, then held
vdd vdd 0 pwl(0 0 1u {vdd})
vbias_meas vdd vdd_bias 0
vbuf_meas vdd vdd_buf 0

* enable follows the supply, then a long and a short power-down
ven en_in 0 pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0 30u 0 30.01u {vdd} 45u {vdd} 45.01u 0 45.2u 0 45.21u {vdd})
xen_drv en en_in vdd 0 sg13g2_buf_1

vin_src in_src 0 0.8
rin in_src in 1k
chold in 0 3p
xbias en vbn vdd_bias 0 bias
xbuf in out out vbn en vdd_buf 0 buffer
rload out ain 500
cload ain 0 2.2p

* all nodes float before the supply ramp, which stalls the operating point at -40 C
.option rshunt=1e13

.control
set num_threads=1
save i(vbias_meas) i(vbuf_meas) v(en) v(vbn) v(out)
tran 2n 60u
let ibias = i(vbias_meas)
let iload = i(vbuf_meas)

* final values over the last microsecond of each window
meas tran bias_ramp avg ibias from=19u to=20u
meas tran bias_long avg ibias from=44u to=45u
meas tran bias_short avg ibias from=59u to=60u
meas tran load_ramp avg iload from=19u to=20u
meas tran load_long avg iload from=44u to=45u
meas tran load_short avg iload from=59u to=60u

* last time outside 2 %, from the supply or enable reaching its level;
* settling during the ramp counts as zero
let bias_err_ramp = abs(ibias/bias_ramp - 1)
let bias_err_long = abs(ibias/bias_long - 1)
let bias_err_short = abs(ibias/bias_short - 1)
let load_err_ramp = abs(iload/load_ramp - 1)
let load_err_long = abs(iload/load_long - 1)
let load_err_short = abs(iload/load_short - 1)
meas tran t_bias_ramp when bias_err_ramp=0.02 cross=last from=0 to=20u
meas tran t_bias_long when bias_err_long=0.02 cross=last from=30.01u to=45u
meas tran t_bias_short when bias_err_short=0.02 cross=last from=45.21u to=60u
meas tran t_load_ramp when load_err_ramp=0.02 cross=last from=0 to=20u
meas tran t_load_long when load_err_long=0.02 cross=last from=30.01u to=45u
meas tran t_load_short when load_err_short=0.02 cross=last from=45.21u to=60u

let ramp_us = (t_bias_ramp - 1u) * 1e6
let long_us = (t_bias_long - 30.01u) * 1e6
let short_us = (t_bias_short - 45.21u) * 1e6
let load_ramp_us = (t_load_ramp - 1u) * 1e6
if ramp_us < 0
  let ramp_us = 0
end
if load_ramp_us < 0
  let load_ramp_us = 0
end
let load_long_us = (t_load_long - 30.01u) * 1e6
let load_short_us = (t_load_short - 45.21u) * 1e6
let times = vector(6)
let times[0] = ramp_us
let times[1] = long_us
let times[2] = short_us
let times[3] = load_ramp_us
let times[4] = load_long_us
let times[5] = load_short_us
let worst = vecmax(times)
let bias_ua = bias_ramp * 1e6
let load_ua = load_ramp * 1e6

echo "t_ramp_us = $&ramp_us"
echo "t_enable_us = $&long_us"
echo "t_pulse_us = $&short_us"
echo "t_load_ramp_us = $&load_ramp_us"
echo "t_load_enable_us = $&load_long_us"
echo "t_load_pulse_us = $&load_short_us"
echo "bias_ua = $&bias_ua"
echo "buffer_ua = $&load_ua"
echo "t_ready_us = $&worst"
.endc
.end
