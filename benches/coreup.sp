coreup: the always-on rail ramps with the core rail already valid, whole detector at code 32
* The core rail is at {vcore} and VREF at 0.6 V from the start; the always-on rail ramps from 0 V to {vdd}
* in tr = 10 us (run 1) and 10 ms (run 2); "the end" is 100 us after the ramp (the runs go on 1 and 2 us
* more). RST_N must stay low until the reference has started, and be released at the end.
* Run 2 takes steps of at most 2 us. At ff_hot it is slow (its first 2.5 ms took 270 s of CPU; the
* configuration gives the bench 60 minutes), but every coarser setting tried (5 or 10 us, a 10 us print
* step, trtol=7) stopped on "timestep too small" at node PB at one corner or another (doc/failures.md).
* "Reference started" is read from the reference's own NMOS gate line NB (v(xdut.nb)): NB within 25 mV of
* its final value (its value at the end of the run), i.e. IU within about half of its final value.
* coreup_fast_ok (run 1), coreup_slow_ok (run 2) = 1 when, over every time point, RST_N <= 0.1 VAON
* wherever VAON >= 1.0 V and NB < final - 25 mV, and RST_N >= 0.9 VAON at the end of the run.
* refok_first_fast_us, refok_first_slow_us (for the record): the time at which RST_N first exceeds
* 0.5 VAON (with VAON >= 1.0 V), less the time at which NB first reached final - 25 mV; negative means
* released before the reference had started. Not printed when RST_N never exceeds 0.5 VAON.
* If NB never reaches final - 25 mV, or the hold window holds no time point, the ok figure is not printed.
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
.param tr=10u
vaon_s vaon_s 0 pwl(0 0 {tr} {vdd})
vref_s vref_s 0 dc 0.6
vcore_s vcore_s 0 dc {vcore}
.control
save v(vcore) v(rst_n) v(vaon) v(xdut.nb)
* ---- run 1: 10 us ramp; run 2: 10 ms ramp
foreach k 1 2
  if $k = 1
    set r = fast
    tran 0.5u 111u 0 0.5u
    set tend = 110u
  else
    set r = slow
    alterparam tr=10m
    reset
    tran 2u 10.102m 0 2u
    set tend = 10.1m
  end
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
    echo "refok_first_{$r}_us = $&refok_first_us"
  else
    echo "coreup $r: RST_N never above VAON/2; refok_first_{$r}_us is not printed"
  end
  if vecmax(hold) eq 1
    let coreup_ok = (vecmax(hold and (v(rst_n) gt 0.1*v(vaon))) eq 0) and (rst_end ge 0.9*vaon_end)
    echo "coreup_{$r}_ok = $&coreup_ok"
  else
    echo "coreup $r: the hold window holds no time point; coreup_{$r}_ok is not printed"
  end
end
.endc
.end
