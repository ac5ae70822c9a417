vref: VREF missing and VREF late

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
.param late=0
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 120u 0 121u {0.6*late})
vcore_s vcore_s 0 pwl(0 0 60u 0 70u {vcore})
.control
save v(vcore) v(rst_n) v(vaon) v(vref)
* ---- run 1: VREF held at 0 V
tran 0.5u 240u 0 0.5u
let hold = v(vaon) ge 1.0
let m_hold = vecmax(hold*(v(rst_n) - 0.1*v(vaon)) - (1 - hold)*10)
echo "vref run 1: worst RST_N - 0.1 VAON with VAON >= 1.0 V: $&m_hold V"
let up = (v(vaon) ge 1.0) and (v(rst_n) gt 0.5*v(vaon))
if vecmax(up) gt 0
  meas tran t_up1 when up=0.5 rise=1
  echo "vref run 1: RST_N first above VAON/2 at $&t_up1 s"
end
if vecmax(hold) eq 1
  let vref_zero_ok = vecmax(hold and (v(rst_n) gt 0.1*v(vaon))) eq 0
  echo "vref_zero_ok = $&vref_zero_ok"
else
  echo "vref run 1: VAON never reached 1.0 V; vref_zero_ok is not printed"
end
* ---- run 2: VREF arrives 50 us after the core rail is valid
alterparam late=1
reset
tran 0.5u 240u 0 0.5u
meas tran tva when v(vref)=0.594 rise=1
let hold = (v(vaon) ge 1.0) and (v(vref) lt 0.2)
let late = time ge (tva + 50u)
let m_hold = vecmax(hold*(v(rst_n) - 0.1*v(vaon)) - (1 - hold)*10)
let m_late = vecmin(late*(v(rst_n) - 0.9*v(vaon)) + (1 - late)*10)
echo "vref run 2: VREF arrived at $&tva s; worst RST_N - 0.1 VAON while held $&m_hold V; worst RST_N - 0.9 VAON when late $&m_late V"
let up = (v(vaon) ge 1.0) and (v(rst_n) gt 0.5*v(vaon))
if vecmax(up) gt 0
  meas tran t_up2 when up=0.5 rise=1
  echo "vref run 2: RST_N first above VAON/2 at $&t_up2 s"
end
if (vecmax(hold) eq 1) and (vecmax(late) eq 1)
  let vref_late_ok = (vecmax(hold and (v(rst_n) gt 0.1*v(vaon))) eq 0) and (vecmax(late and (v(rst_n) lt 0.9*v(vaon))) eq 0)
  echo "vref_late_ok = $&vref_late_ok"
else
  echo "vref run 2: a window holds no time point; vref_late_ok is not printed"
end
.endc
.end
