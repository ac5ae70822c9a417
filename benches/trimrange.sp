* trimrange: the falling trip at each of the 64 codes, whole circuit, TRIM_EN high (so RST_N is held low and
* the trip is read on DET, the decision at core-rail levels, where it crosses half the core rail).
* One transient of one sample: VAON ramps in 5 us and the detector settles at VCORE = 1.2 V until 80 us.
* Then, code by code, the run stops, the code changes while VCORE is at 1.2 V (5 us), VCORE falls in 2 us
* to the window's start and on at 0.1 mV/us until DET falls, where the run stops again and VCORE returns to
* 1.2 V in 2 us. Code 0 first gets a coarse pass at 1 mV/us from 1.2 V; its fine window, and each later
* code's, starts 5 mV (about 2 LSB) above the previous trip.
* Higher code, lower trip: up_mv = trip(0) - trip(32), down_mv = trip(32) - trip(63), and
* min_step_mv = the smallest trip(k) - trip(k+1) over the 63 steps. While TRIM_EN is high the sink takes
* IR/128 more, which moves every trip up by half an LSB alike and leaves these differences as they are.
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
.param code=0 ten=1
vaon_s vaon_s 0 pwl(0 0 5u {vdd})
vref_s vref_s 0 pwl(0 0 5u 0.6)
vcore_s vcore_s 0 pwl(0 0 5u 0 10u {vcore} 1 {vcore})
.control
save v(vcore) v(det)
stop when time > 80u
tran 0.2u 30m 0 1u
let trips = vector(64)
let k = -1
* k = -1 is the coarse pass of code 0
while k < 64
  if k < 0
    let kc = 0
    let rate = 1e3
    let vs = 1.2
  else
    let kc = k
    let rate = 100
  end
  let b5 = kc lt 32
  let b4 = floor(kc/16) - 2*floor(kc/32)
  let b3 = floor(kc/8) - 2*floor(kc/16)
  let b2 = floor(kc/4) - 2*floor(kc/8)
  let b1 = floor(kc/2) - 2*floor(kc/4)
  let b0 = kc - 2*floor(kc/2)
  alter @vc5[dc] = $&b5
  alter @vc4[dc] = $&b4
  alter @vc3[dc] = $&b3
  alter @vc2[dc] = $&b2
  alter @vc1[dc] = $&b1
  alter @vc0[dc] = $&b0
  let tn = time[length(time)-1]
  let vn = v(vcore)[length(time)-1]
  let t1 = tn + 2u
  let t2 = tn + 5u
  let t3 = tn + 7u
  let t4 = t3 + (vs - 0.9)/rate
  alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t1 1.2 $&t2 1.2 $&t3 $&vs $&t4 0.9 1 0.9 ]
  delete all
  stop when time > $&t2 when v(det) < 0.55
  resume
  meas tran tv find v(vcore) when v(det)=0.55 fall=1 from=$&t2
  if k >= 0
    let trips[k] = tv
  end
  let vs = tv + 0.005
  let k = k + 1
end
let up_mv = (trips[0] - trips[32])*1000
let down_mv = (trips[32] - trips[63])*1000
let steps = (trips[0,62] - trips[1,63])*1000
let min_step_mv = vecmin(steps)
let trip_k0 = trips[0]
let trip_k32 = trips[32]
let trip_k63 = trips[63]
print trip_k0 trip_k32 trip_k63
print up_mv down_mv min_step_mv
.endc
.end
