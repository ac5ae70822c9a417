refzero: reference knocked to its zero state

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u 0.6)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore})

* knock switches on the gate lines, 1 kohm on, 1e14 ohm off
vknock knock 0 pwl(0 0 200u 0 200.1u 1 230u 1 230.1u 0)
.model knocksw sw vt=0.5 vh=0.1 ron=1k roff=1e14
sknockp xdut.pb vaon knock 0 knocksw
sknockn xdut.nb 0 knock 0 knocksw

* chgtol = 1e-15 (the configuration has 1e-16): with 1e-16 the run at ss_cold stopped on "timestep too
* small" at RST_N's release after the knock (394.4 us, node xdut.xctl.ts0 or xdut.dump; doc/failures.md)
.options chgtol=1e-15
.control
save v(rst_n) v(vaon) v(xdut.nb) v(xdut.pb)
tran 0.5u 600u 0 0.5u
let tlast = time[length(time)-1]
if tlast lt 599u
  echo "refzero: the run ended at $&tlast s, before 600 us; no figure"
else
  meas tran vaon_end avg v(vaon) from=560u to=600u
  meas tran rst_pre min v(rst_n) from=140u to=150u
  meas tran nb_pre avg v(xdut.nb) from=180u to=200u
  meas tran nb_end avg v(xdut.nb) from=560u to=600u
  meas tran rst_end min v(rst_n) from=560u to=600u
  let lo = 0.1*vaon_end
  let hi = 0.5*vaon_end
  set lo = $&lo
  set hi = $&hi
  echo "refzero: before the knock NB $&nb_pre V, RST_N at least $&rst_pre V; at the end NB $&nb_end V, RST_N at least $&rst_end V"
  if rst_pre lt 0.9*vaon_end
    echo "refzero: RST_N was not released before the knock; no figure"
  else
* first fall of RST_N through 0.1 VAON after the knock
    meas tran t_ast when v(rst_n)=$lo fall=1 from=200u
    let assert_us = (t_ast - 200u)*1e6
    echo "assert_us = $&assert_us"
    let t_held = t_ast + 1u
    meas tran rst_held max v(rst_n) from=$&t_held to=230u
    meas tran t_up when v(rst_n)=$hi rise=1 from=230u
    let restart_us = (t_up - 230u)*1e6
    echo "refzero: restart_us = $&restart_us (RST_N through VAON/2 after the release)"
    let restart_ok = (rst_held le lo) and (abs(nb_end - nb_pre) le 0.025) and (rst_end ge 0.9*vaon_end)
    echo "restart_ok = $&restart_ok"
  end
end
.endc
.end
