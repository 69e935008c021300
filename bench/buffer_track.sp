buffer tracking a held droop and the charge it takes from the holder

.param vlow=0.655 tmin=180n

vdd vdd 0 {vdd}

* fixtures
vref_src vref_in 0 {vref}
rref vref_in vref 5
ven en_in 0 {vdd}
ren en_in en 1k
vsample sample_in 0 {vdd}
rsample sample_in sample 1k
vbits bits_in 0 0
rbits bits_in bits 1k

* raised-cosine droop of 345 mV to tmin, 4.5 mV/ns at its steepest
brail rail 0 v = time < 60n ? 1.0 : (time < {tmin} ? 1.0 - (1.0 - {vlow}) * (1 - cos(pi * (time - 60n) / ({tmin} - 60n))) / 2 : {vlow} + (1.0 - {vlow}) * (1 - cos(pi * min(time - {tmin}, 120n) / 120n)) / 2)

* holder sampled through 150 ohm until tmin, then held
bsw rail hold i = (v(rail) - v(hold)) / (time < {tmin} ? 150 : 1e12)
xchold hold 0 cap_cmim w=44.72u l=44.72u
* the mux on, about its on resistance
rmux hold buf_in 500

xbias en vbn vdd 0 bias
xbuf buf_in out out vbn en vdd 0 buffer
xdac out top top_ref vref sample bits bits bits bits bits bits bits bits vdd 0 dac

.control
set num_threads=1
save v(hold) v(out) v(rail)
tran 1n 700n
meas tran h_start find v(hold) at=181n
meas tran h_70 find v(hold) at=250n
meas tran h_end find v(hold) at=690n
meas tran o_start find v(out) at=181n
let lag_mv = (o_start - h_start) * 1e3
let loss_70ns_mv = (h_70 - h_start) * 1e3
let loss_mv = (h_end - h_start) * 1e3
echo "lag_mv = $&lag_mv"
echo "loss_70ns_mv = $&loss_70ns_mv"
echo "loss_mv = $&loss_mv"
.endc
.end
