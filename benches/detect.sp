* detect: whole detector at code 32. Falling trip and release threshold of the core rail, at the rail.
* Run 1 finds the falling trip: VCORE 1.2 V, a fast fall to 1.100 V, then 0.1 mV/us through 1.100..1.060 V.
* Run 2 (same sample) asserts reset with a fast fall to 15 mV below that trip, then rises at 0.1 mV/us
* through a +-20 mV window about trip + 30 mV, and finds the release threshold. Trip and release are the
* core-rail voltages where RST_N crosses half the always-on rail.
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
.param mode=1 vt=1.080 vr={vt+0.030}
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u 0.6)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore} 150u {vcore}
+ 155u {mode==1 ? 1.100 : vt-0.015} 175u {mode==1 ? 1.098 : vt-0.015}
+ 180u {mode==1 ? 1.0975 : vr-0.020} 555u {mode==1 ? 1.060 : vr+0.0175})
.control
save v(vcore) v(rst_n) v(vaon)
tran 0.5u 560u 0 0.5u
meas tran vaon_end find v(vaon) at=550u
let half = vaon_end/2
set half = $&half
meas tran tfall when v(rst_n)=$half fall=1
meas tran trip find v(vcore) at=tfall
let trip_v = trip
print trip_v
set trip = $&trip
alterparam mode=2
alterparam vt=$trip
reset
tran 0.5u 560u 0 0.5u
meas tran trise when v(rst_n)=$half rise=1 from=160u
meas tran rel find v(vcore) at=trise
let hyst_mv = (rel - $trip)*1000
print hyst_mv
.endc
.end
