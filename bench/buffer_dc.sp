buffer unity-gain dc sweep, headroom, gain and error

vdd vdd 0 {vdd}

* a mismatch sample lost its ac operating point on a singular matrix without a shunt
.option rshunt=1e13

* fixtures
vref_src vref_in 0 {vref}
rref vref_in vref 50
ven en_in 0 {vdd}
ren en_in en 1k
vsample sample_in 0 {vdd}
rsample sample_in sample 1k
vbits bits_in 0 0
rbits bits_in bits 1k
* dc for the sweeps, a full-range step each way for the transient
vin_src in_src 0 dc 0.8 pwl(0 0.65 100n 0.65 101n 0.955 1.1u 0.955 1.101u 0.65)
rin in_src in 1k
chold in 0 3p

xbias en vbn vdd 0 bias
xbuf in fb out vbn en vdd 0 buffer
xdac out top top_ref vref sample bits bits bits bits bits bits bits bits vdd 0 dac

* loop break: closed at dc, driven through cbrk for ac
lbrk out fb 1g
cbrk fb ac_in 1
vac ac_in 0 dc 0 ac 1

.control
set num_threads=1
dc vin_src 0.6 0.96 1m
let error = abs(v(out) - v(in)) * 1000
let tail_mv = v(xbuf.tail) * 1000
meas dc headroom min tail_mv from=0.65 to=0.955
meas dc worst_error max error from=0.65 to=0.955
let offset_v = v(out) - v(in)
meas dc offset find offset_v at=0.8
let offset_mv = offset * 1000
let pair_in = (v(xbuf.n1) - v(xbuf.tail)) * 1000
let pair_fb = (v(xbuf.nm) - v(xbuf.tail)) * 1000
meas dc pair_in_least min pair_in from=0.65 to=0.955
meas dc pair_fb_least min pair_fb from=0.65 to=0.955
let pair_vds = pair_in_least
if pair_fb_least < pair_in_least
  let pair_vds = pair_fb_least
end
echo "headroom_mv = $&headroom"
echo "error_mv = $&worst_error"
echo "offset_mv = $&offset_mv"
echo "pair_vds_mv = $&pair_vds"

* loop gain at points over the range
set least = 1000
foreach level 0.65 0.7 0.75 0.8 0.85 0.9 0.955
  alter vin_src dc = $level
  ac lin 1 10 10
  let loop_db = db(-v(out)/v(fb))
  if loop_db < $least
    set least = "$&loop_db"
  end
  destroy all
end
echo "gain_db = $least"

* settling to 0.25 mV of the final value, into the dac, loop closed
alter lbrk = 1p
alter cbrk = 1e-18
tran 1n 2.1u
meas tran final_up find v(out) at=1.1u
meas tran final_down find v(out) at=2.1u
let miss_up = abs(v(out) - final_up)
let miss_down = abs(v(out) - final_down)
meas tran t_up when miss_up=0.25m cross=last from=100n to=1.1u
meas tran t_down when miss_down=0.25m cross=last from=1.1u to=2.1u
let up_ns = (t_up - 100n) * 1e9
let down_ns = (t_down - 1.1u) * 1e9
let settle_ns = up_ns
if down_ns > up_ns
  let settle_ns = down_ns
end
echo "settle_up_ns = $&up_ns"
echo "settle_down_ns = $&down_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
