powerup_slow: reset through a 10 ms always-on ramp

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
.param tr=10m tw=50u
vaon_s vaon_s 0 pwl(0 0 {tr} {vdd})
vref_s vref_s 0 pwl(0 0 {tr} 0.6)
vcore_s vcore_s 0 pwl(0 0 {tr+tw} 0 {tr+tw+10u} {vcore})
.control
save v(vcore) v(rst_n) v(vaon)
tran 2u 10.16m 0 2u
meas tran vcmax max v(vcore)
let vcv = 0.999*vcmax
set vcv = $&vcv
meas tran tvalid when v(vcore)=$vcv rise=1
* Hold RST_N low until VCORE passes the release level: the falling trip at the pins' code
* (k = 32, 1.080 V) plus the hysteresis floor of 20 mV.
let vrel = 1.100
let hold = (v(vaon) ge 1.0) and (v(vcore) lt vrel)
let late = time ge (tvalid + 50u)
let held = vecmax(hold and (v(rst_n) gt 0.1*v(vaon))) eq 0
let released = vecmax(late and (v(rst_n) lt 0.9*v(vaon))) eq 0
let m_hold = vecmax(hold*(v(rst_n) - 0.1*v(vaon)) - (1 - hold)*10)
let m_late = vecmin(late*(v(rst_n) - 0.9*v(vaon)) + (1 - late)*10)
echo "powerup_slow: VCORE valid at $&tvalid s; worst RST_N - 0.1 VAON while held $&m_hold V; worst RST_N - 0.9 VAON when late $&m_late V"
let up = (v(vaon) ge 1.0) and (v(rst_n) gt 0.5*v(vaon))
if vecmax(up) gt 0
  meas tran t_up when up=0.5 rise=1
  meas tran vc_up find v(vcore) at=t_up
  echo "powerup_slow: RST_N first above VAON/2 at $&t_up s, VCORE $&vc_up V"
end
if (vecmax(hold) eq 1) and (vecmax(late) eq 1)
  let reset_ok = held and released
  echo "reset_ok = $&reset_ok"
else
  echo "powerup_slow: a window holds no time point; reset_ok is not printed"
end
.endc
.end
