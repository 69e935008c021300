buffer loop gain into the dac array in its sampling state

vdd vdd 0 {vdd}
* bias and buffer supply, measured apart from the dac drivers
vamp vdd vdd_amp 0

* fixtures
vref_src vref_in 0 {vref}
rref vref_in vref 50
ven en_in 0 {vdd}
ren en_in en 1k
vsample sample_in 0 {vdd}
rsample sample_in sample 1k
vbits bits_in 0 0
rbits bits_in bits 1k
vin_src in_src 0 {vin}
rin in_src in 1k
chold in 0 3p

xbias en vbn vdd_amp 0 bias
xbuf in fb out vbn en vdd_amp 0 buffer
xdac out top top_ref vref sample bits bits bits bits bits bits bits bits vdd 0 dac

* loop break: closed at dc, driven through cbrk for ac
lbrk out fb 1g
cbrk fb ac_in 1
vac ac_in 0 dc 0 ac 1

.control
set num_threads=1
op
let idd = i(vamp)*1e6
echo "idd_ua = $&idd"
ac dec 40 1 1g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain find loop_db at=10
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain"
.endc
.end
