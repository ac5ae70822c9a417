collapse: core rail collapse and return with the pins at zero

.include $ROOT/benches/fixture.inc
.include $ROOT/spice/guetrim.spice
* control nodes of the pin drivers: code 16 (c5 = c4 = 1) until 185 us, then code 32 (all 0)
vc5 c5 0 pwl(0 1 185u 1 185.1u 0)
vc4 c4 0 pwl(0 1 185u 1 185.1u 0)
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vcten cten 0 0
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u 0.6)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore} 150u {vcore} 160u 0 210u 0 220u {vcore})
.control
save v(vcore) v(rst_n) v(vaon) v(t5) v(t4)
tran 0.5u 300u 0 0.5u
meas tran vaon_pre find v(vaon) at=150u
meas tran rst_pre min v(rst_n) from=140u to=150u
meas tran t5_pre find v(t5) at=150u
meas tran t4_pre find v(t4) at=150u
meas tran t5_back find v(t5) at=280u
meas tran vcmax max v(vcore) from=200u to=300u
let vcv = 0.999*vcmax
set vcv = $&vcv
meas tran tback when v(vcore)=$vcv rise=1 from=200u
meas tran tdn when v(vcore)=1.0 fall=1 from=150u
let grace = (time ge tdn - 0.1u) and (time lt tdn + 10u)
* Hold RST_N low below 1.0 V on the fall (after the delay row's 10 us), and on each rise until VCORE
* passes the release level: the falling trip at the pins' code plus the hysteresis floor of 20 mV,
* 1.137 V at code 16 (16 codes of 2.34 mV above 1.080 V) and 1.100 V at code 32.
let rise16 = (time lt 150u) and (v(vcore) lt 1.137)
let rise32 = (time ge 160u) and (v(vcore) lt 1.100)
let hold = (v(vaon) ge 1.0) and (grace eq 0) and ((v(vcore) lt 1.0) or rise16 or rise32)
let dnc = (time ge 150u) and (v(rst_n) lt 0.5*v(vaon))
if vecmax(dnc) gt 0
  meas tran t_dn when dnc=0.5 rise=1
  let collapse_lag_us = (t_dn - tdn)*1e6
  echo "collapse: VCORE below 1.0 V at $&tdn s, RST_N below VAON/2 at $&t_dn s"
  echo "collapse_lag_us = $&collapse_lag_us"
else
  echo "collapse: RST_N never fell below VAON/2 after 150 us"
end
let late = time ge (tback + 50u)
let m_hold = vecmax(hold*(v(rst_n) - 0.1*v(vaon)) - (1 - hold)*10)
let m_late = vecmin(late*(v(rst_n) - 0.9*v(vaon)) + (1 - late)*10)
echo "collapse: pins before the collapse T5 $&t5_pre V T4 $&t4_pre V, after T5 $&t5_back V; VCORE back at $&tback s"
echo "collapse: worst RST_N - 0.1 VAON while held $&m_hold V; worst RST_N - 0.9 VAON when late $&m_late V"
let up = (v(vaon) ge 1.0) and (v(rst_n) gt 0.5*v(vaon))
if vecmax(up) gt 0
  meas tran t_up0 when up=0.5 rise=1
  meas tran vc_up0 find v(vcore) at=t_up0
  echo "collapse: first release at $&t_up0 s, VCORE $&vc_up0 V"
end
let upb = up and (time ge 200u)
if vecmax(upb) gt 0
  meas tran t_upb when upb=0.5 rise=1
  meas tran vc_upb find v(vcore) at=t_upb
  echo "collapse: release on the return at $&t_upb s, VCORE $&vc_upb V"
end
if rst_pre lt 0.9*vaon_pre
  echo "collapse: RST_N was not released before the collapse (min $&rst_pre V from 140 to 150 us); collapse_ok is not printed"
else
  if (vecmax(hold) eq 1) and (vecmax(late) eq 1)
    let collapse_ok = (vecmax(hold and (v(rst_n) gt 0.1*v(vaon))) eq 0) and (vecmax(late and (v(rst_n) lt 0.9*v(vaon))) eq 0)
    echo "collapse_ok = $&collapse_ok"
  else
    echo "collapse: a window holds no time point; collapse_ok is not printed"
  end
end
.endc
.end
