* trimrange: falling trip at each of the 64 codes

.include $ROOT/benches/fixture.inc
.include $ROOT/spice/guetrim.spice
* the fixture's control nodes: code 0 (T = 100000b), TRIM_EN high; each code change is a 1 us ramp of
* these sources (one breakpoint a change), not a step of a DC value
vc5 c5 0 pwl(0 1)
vc4 c4 0 pwl(0 0)
vc3 c3 0 pwl(0 0)
vc2 c2 0 pwl(0 0)
vc1 c1 0 pwl(0 0)
vc0 c0 0 pwl(0 0)
vcten cten 0 1
vaon_s vaon_s 0 pwl(0 0 5u {vdd})
vref_s vref_s 0 pwl(0 0 5u 0.6)
vcore_s vcore_s 0 pwl(0 0 5u 0 10u {vcore} 1 {vcore})
* the configuration's trtol=1: with trtol=7 runs stopped on "timestep too small" at node PB (doc/failures.md)
.control
save v(vcore) v(det)
stop when time > 80u
tran 0.2u 30m 0 1u
let trips = vector(64)
let missed = 0
let o5 = 1
let o4 = 0
let o3 = 0
let o2 = 0
let o1 = 0
let o0 = 0
let k = -2
* k = -2 and -1 are the coarse and fine passes of code 0, each from 1.2 V
while k < 64
  let kc = k
  if k < 0
    let kc = 0
  end
  let b5 = kc lt 32
  let b4 = floor(kc/16) - 2*floor(kc/32)
  let b3 = floor(kc/8) - 2*floor(kc/16)
  let b2 = floor(kc/4) - 2*floor(kc/8)
  let b1 = floor(kc/2) - 2*floor(kc/4)
  let b0 = kc - 2*floor(kc/2)
  let tn = time[length(time)-1]
  let vn = v(vcore)[length(time)-1]
  let te = tn + 1u
  alter @vc5[pwl] = [ 0 $&o5 $&tn $&o5 $&te $&b5 ]
  alter @vc4[pwl] = [ 0 $&o4 $&tn $&o4 $&te $&b4 ]
  alter @vc3[pwl] = [ 0 $&o3 $&tn $&o3 $&te $&b3 ]
  alter @vc2[pwl] = [ 0 $&o2 $&tn $&o2 $&te $&b2 ]
  alter @vc1[pwl] = [ 0 $&o1 $&tn $&o1 $&te $&b1 ]
  alter @vc0[pwl] = [ 0 $&o0 $&tn $&o0 $&te $&b0 ]
  let o5 = b5
  let o4 = b4
  let o3 = b3
  let o2 = b2
  let o1 = b1
  let o0 = b0
  if k lt 0
    * from 1.2 V: up in 2 us, hold 3 us, down in 2 us to the start, then the ramp
    let rate = 2e3
    if k eq -2
      let vs = 1.2
    else
      let rate = 500
    end
    let t1 = tn + 2u
    let t2 = tn + 5u
    let t3 = tn + 7u
    let t4 = t3 + (vs - 0.9)/rate
    alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t1 1.2 $&t2 1.2 $&t3 $&vs $&t4 0.9 1 0.9 ]
  else
    * a small step: up in 1 us to the start, then the ramp
    let t3 = tn + 1u
    let t4 = t3 + (vs - 0.9)/rate
    alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t3 $&vs $&t4 0.9 1 0.9 ]
  end
  * DET must rise within 40 us of the code change and then fall; a window where it does not holds no
  * trip, so the walk stops there and prints no figure
  let tg = tn + 40u
  delete all
  stop when v(det) > 0.55
  stop when time > $&tg
  resume
  let tr = time[length(time)-1]
  let crossed = 0
  if tr lt tg
    delete all
    stop when v(det) < 0.55
    resume
    if v(det)[length(time)-1] lt 0.55
      meas tran tv find v(vcore) when v(det)=0.55 fall=1 from=$&tr
      let crossed = 1
    end
  end
  if crossed eq 0
    echo "trimrange: DET did not cross in the window of code $&kc (pass $&k), no figure"
    let missed = 1
    let k = 64
  else
    if k ge 0
      let trips[k] = tv
    end
    let vs = tv + 0.025
    let k = k + 1
  end
end
if missed eq 0
  let up_mv = (trips[0] - trips[32])*1000
  let down_mv = (trips[32] - trips[63])*1000
  let steps = (trips[0,62] - trips[1,63])*1000
  let min_step_mv = vecmin(steps)
  let trip_k0 = trips[0]
  let trip_k32 = trips[32]
  let trip_k63 = trips[63]
  print trip_k0 trip_k32 trip_k63
  print up_mv down_mv min_step_mv
end
.endc
.end
