* vrefth: VREF threshold of vref_ok

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore})
vref_s vref_s 0 pwl(0 0.1 100u 0.1 300u 0.5)
vhalf half 0 {vdd/2}
.control
save v(vref) v(rst_n) v(half)

* find: coarse rise at 2 mV/us
stop when time > 100u when v(rst_n) > v(half)
tran 0.5u 5m 0 0.5u
let tn = time[length(time)-1]
let vn = v(vref)[length(time)-1]
echo "vrefth: coarse rising crossing at $&vn V"

* approach: fall at 0.2 mV/us for up to 100 mV
let ta = tn + 500u
let va = vn - 0.100
alter @vref_s[pwl] = [ 0 0.1 $&tn $&vn $&ta $&va 1 $&va ]
delete all
stop when time > $&tn when v(rst_n) < v(half)
resume
let tn = time[length(time)-1]
let vn = v(vref)[length(time)-1]
echo "vrefth: approach falling crossing at $&vn V"

* rise at 0.05 mV/us for up to 50 mV
let ta = tn + 1m
let va = vn + 0.050
alter @vref_s[pwl] = [ 0 0.1 $&tn $&vn $&ta $&va 1 $&va ]
delete all
stop when time > $&tn when v(rst_n) > v(half)
resume
meas tran vth_rise find v(vref) when v(rst_n)=v(half) rise=1 from=$&tn
echo "vref_th_v = $&vth_rise"
let tn = time[length(time)-1]
let vn = v(vref)[length(time)-1]

* fall: 3 mV above, then 0.05 mV/us for up to 50 mV
let ta = tn + 3u
let va = vn + 0.003
let tb = ta + 1m
let vb = va - 0.050
alter @vref_s[pwl] = [ 0 0.1 $&tn $&vn $&ta $&va $&tb $&vb 1 $&vb ]
delete all
stop when time > $&ta when v(rst_n) < v(half)
resume
meas tran vth_fall find v(vref) when v(rst_n)=v(half) fall=1 from=$&ta
echo "vref_th_v = $&vth_fall"
let vref_hyst_mv = (vth_rise - vth_fall)*1000
echo "vrefth: rising less falling $&vref_hyst_mv mV"
.endc
.end
