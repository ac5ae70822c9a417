delay: detection delay, core rail 1.2 V to 1.0 V in 0.2 us

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u 0.6)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore} 150u {vcore} 150.2u 1.0)
.control
save v(vcore) v(rst_n) v(vaon)
tran 0.2u 200u 0 0.2u
meas tran vaon_pre find v(vaon) at=150u
meas tran rst_pre min v(rst_n) from=140u to=150u
let pre_ok = rst_pre ge 0.9*vaon_pre
if pre_ok = 0
  echo "delay: RST_N was not released before the fall (min $&rst_pre V from 140 to 150 us); no figure"
else
  let half = vaon_pre/2
  set half = $&half
  meas tran tfall when v(rst_n)=$half fall=1 from=150u
  let delay_us = (tfall - 150u)*1e6
  echo "delay_us = $&delay_us"
end
.endc
.end
