* detect: falling trip and hysteresis at code 32

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u 0.6)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore} 100u {vcore} 105u 1.100 555u 1.055)
* half the always-on rail, the level at which RST_N is read
vhalf half 0 {vdd/2}
.control
save v(vcore) v(rst_n) v(half)
stop when time > 105u when v(rst_n) < v(half)
tran 0.5u 2m 0 0.5u
meas tran trip_v find v(vcore) when v(rst_n)=v(half) fall=1 from=100u
* the rise: from where the core rail is now to 10 mV above the trip in 5 us, then 0.1 mV/us
let tn = time[length(time)-1]
let vn = v(vcore)[length(time)-1]
let t1 = tn + 5u
let v1 = trip_v + 0.010
let t2 = t1 + 500u
let v2 = v1 + 0.050
alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t1 $&v1 $&t2 $&v2 1 $&v2 ]
delete all
stop when time > $&t1 when v(rst_n) > v(half)
resume
meas tran rel find v(vcore) when v(rst_n)=v(half) rise=1 from=$&t1
let hyst_mv = (rel - trip_v)*1000
print trip_v hyst_mv
.endc
.end
