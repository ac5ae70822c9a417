coreup: always-on ramps with the core rail valid

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
.param tr=10u
vaon_s vaon_s 0 pwl(0 0 {tr} {vdd})
vref_s vref_s 0 dc 0.6
* The core rail comes up in the first 1 us, while VAON is below 0.35 V: with VAON at 0 V and the
* core rail up, ngspice finds no operating point at ss_cold.
vcore_s vcore_s 0 pwl(0 0 1u {vcore} 1 {vcore})
* the corner's rails as nodes, for the control block
vvdd vddn 0 {vdd}
vvcore vcoren 0 {vcore}
ehalf vhalfa 0 vaon 0 0.5
.control
save v(vcore) v(rst_n) v(vaon) v(xdut.nb) v(xdut.comp) v(vddn) v(vcoren) v(vhalfa)

* ---- run 1: 10 us ramp
stop when time > 111u
tran 0.5u 1 0 0.5u
let vdd = v(vddn)[0]
let vcn = v(vcoren)[0]
set vdds = "$&vdd"
set vcns = "$&vcn"
set r = fast
set tend = 110u
meas tran nbf find v(xdut.nb) at=$tend
meas tran rst_end find v(rst_n) at=$tend
meas tran vaon_end find v(vaon) at=$tend
let nbth = nbf - 0.025
set nbth = $&nbth
meas tran tnb when v(xdut.nb)=$nbth rise=1
let hold = (v(vaon) ge 1.0) and (v(xdut.nb) lt nbf - 0.025)
let m_hold = vecmax(hold*(v(rst_n) - 0.1*v(vaon)) - (1 - hold)*10)
echo "coreup $r: NB final $&nbf V, reached final - 25 mV at $&tnb s; worst RST_N - 0.1 VAON while held $&m_hold V; RST_N at the end $&rst_end V (VAON $&vaon_end V)"
let up = (v(vaon) ge 1.0) and (v(rst_n) gt 0.5*v(vaon))
if vecmax(up) gt 0
  meas tran t_up when up=0.5 rise=1
  let refok_first_us = (t_up - tnb)*1e6
  echo "coreup $r: RST_N first above VAON/2 at $&t_up s"
  echo "refok_first_fast_us = $&refok_first_us"
else
  echo "coreup $r: RST_N never above VAON/2; refok_first_fast_us is not printed"
end
if vecmax(hold) eq 1
  let coreup_ok = (vecmax(hold and (v(rst_n) gt 0.1*v(vaon))) eq 0) and (rst_end ge 0.9*vaon_end)
  echo "coreup_fast_ok = $&coreup_ok"
else
  echo "coreup $r: the hold window holds no time point; coreup_fast_ok is not printed"
end

* ---- run 2: the lowest VAON at which the code-32 trip is within its limits
* It continues run 1 with TRIM_EN raised and 100 us to settle, which saves a power-up of its own.
alter vcten dc = 1
let s0 = time[length(time)-1] + 100u
delete all
stop when time > $&s0
resume
let vprev = vdd
let lo = 1.8
let hi = vdd
let passed = 0
let k = 0
while k lt 7
  if k eq 0
    let vk = vdd
  else
    let vk = (lo + hi)/2
  end
  let sa = s0 + 2u
  let sb = s0 + 40u
  let sc = sb + 2u
  let sd = sc + 10u
  let se = sd + 2u
  let sf = se + 10u
  let sg = sf + 2u
  alter @vaon_s[pwl] = [ 0 $&vprev $&s0 $&vprev $&sa $&vk 1 $&vk ]
  alter @vcore_s[pwl] = [ 0 $&vcn $&sb $&vcn $&sc 1.0955 $&sd 1.0955 $&se 1.0645 $&sf 1.0645 $&sg $&vcn 1 $&vcn ]
  delete all
  stop when time > $&sg
  resume
  let tm1 = sd - 1u
  let tm2 = sf - 1u
  meas tran comp_hi avg v(xdut.comp) from=$&tm1 to=$&sd
  meas tran comp_lo avg v(xdut.comp) from=$&tm2 to=$&sf
  let okk = (comp_hi gt vk/2) and (comp_lo lt vk/2)
  echo "coreup trip search: VAON $&vk V, COMP $&comp_hi V at 1.0955 V and $&comp_lo V at 1.0645 V, within limits $&okk"
  if k eq 0
    let passed = okk
    if okk eq 0
      break
    end
  else
    if okk eq 1
      let hi = vk
    else
      let lo = vk
    end
  end
  let vprev = vk
  let s0 = sg
  let k = k + 1
end
set tripok = 0
if passed eq 1
  let aon_tripok_v = hi
  echo "aon_tripok_v = $&aon_tripok_v"
  set tripok = 1
  set tripv = "$&aon_tripok_v"
else
  echo "coreup trip search: the trip is out of limits at VAON = {vdd}; aon_tripok_v is not printed"
end

* ---- run 3: slow ramp, slow through the reference's start and the release
* TRIM_EN and the core rail back to their netlist values, and run 2's stop conditions cleared
alter vcten dc = 0
alter @vcore_s[pwl] = [ 0 0 1u $&vcn 1 $&vcn ]
delete all
let slope = vdd/10m
let sa = 20u
let sb = sa + (2.0 - 0.9)/slope
let sc = sb + (vdd - 2.0)/(10*slope)
reset
alter @vaon_s[pwl] = [ 0 0 $&sa 0.9 $&sb 2.0 $&sc $&vdd 1 $&vdd ]
echo "coreup slow: 0.9 V at $&sa s, 2.0 V at $&sb s, then ten times the slope"
stop when time > 30u when v(rst_n) > v(vhalfa)
tran 2u 1 0 2u
let vdd = v(vddn)[0]
let slope = vdd/10m
let tn = time[length(time)-1]
let vcoarse = v(vaon)[length(time)-1]
echo "coreup slow: coarse release at VAON $&vcoarse V ($&tn s)"
let u1 = tn + 10u
let v1 = vcoarse - 0.15
let u2 = u1 + 40u
let u3 = u2 + 0.25/slope
let v3 = v1 + 0.25
let u4 = u3 + 20u
let tend2 = u4 + 150u
alter @vaon_s[pwl] = [ 0 0 $&tn $&vcoarse $&u1 $&v1 $&u2 $&v1 $&u3 $&v3 $&u4 $&vdd 1 $&vdd ]
delete all
stop when time > $&tend2
resume
set r = slow
set tend = $&tend2
meas tran nbf find v(xdut.nb) at=$tend
meas tran rst_end find v(rst_n) at=$tend
meas tran vaon_end find v(vaon) at=$tend
meas tran rst_dip find v(rst_n) at=$&u2
let nbth = nbf - 0.025
set nbth = $&nbth
meas tran tnb when v(xdut.nb)=$nbth rise=1
let hold = (v(vaon) ge 1.0) and (v(xdut.nb) lt nbf - 0.025)
let m_hold = vecmax(hold*(v(rst_n) - 0.1*v(vaon)) - (1 - hold)*10)
echo "coreup $r: NB final $&nbf V, reached final - 25 mV at $&tnb s; worst RST_N - 0.1 VAON while held $&m_hold V; RST_N at the end $&rst_end V (VAON $&vaon_end V); RST_N in the dip $&rst_dip V"
let up = (v(vaon) ge 1.0) and (v(rst_n) gt 0.5*v(vaon))
meas tran t_up when up=0.5 rise=1
let refok_first_us = (t_up - tnb)*1e6
echo "coreup $r: RST_N first above VAON/2 at $&t_up s"
echo "refok_first_slow_us = $&refok_first_us"
if vecmax(hold) eq 1
  let coreup_ok = (vecmax(hold and (v(rst_n) gt 0.1*v(vaon))) eq 0) and (rst_end ge 0.9*vaon_end)
  echo "coreup_slow_ok = $&coreup_ok"
else
  echo "coreup $r: the hold window holds no time point; coreup_slow_ok is not printed"
end
set relok = 0
if rst_dip lt 0.1*v1
  meas tran t_rel when v(rst_n)=v(vhalfa) rise=1 from=$&u2
  meas tran aon_release_v find v(vaon) at=t_rel
  echo "aon_release_v = $&aon_release_v"
  set relok = 1
  set relv = "$&aon_release_v"
else
  echo "coreup slow: RST_N was not held in the dip; aon_release_v is not printed"
end

* ---- margin
if $tripok eq 1
  if $relok eq 1
    let aon_margin_v = $relv - $tripv
    echo "aon_margin_v = $&aon_margin_v"
  end
end
.endc
.end
