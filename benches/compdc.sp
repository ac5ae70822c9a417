compdc: bod_comp thresholds from DC sweeps

vaon vaon 0 {vdd}
vhalf half 0 {vdd/2}
xref vaon 0 pb nb bod_ref

* own supply source, to read the comparator's current
vcomp vaonc 0 {vdd}
vinn inn 0 0.6
* the core rail through the divider, whose rhigh is the tap's source resistance; the steps time the
* decisions, for the transient only
vcore vcd 0 1.08
vstep vcs vcd dc 0 pwl(0 -9m 200u -9m 200.01u 1.08m 400u 1.08m 400.01u 9m 600u 9m 600.01u -1.08m 800u -1.08m)
xdiv vcs inp 0 bod_div
cinp inp 0 20f
vhyst hyst_s 0 0
rhyst hyst_s hyst 10k
xcomp vaonc 0 pb inp inn hyst out bod_comp

* bod_out's COMP inverter as the load
xinvp compb out vaon vaon sg13_hv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvn compb out 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.control
save v(inp) v(vcs) v(out) v(half) i(vcomp)
op
let vd = 2*v(half)
let v10 = 0.1*vd
let v90 = 0.9*vd
set vd = $&vd
set v10 = $&v10
set v90 = $&v90

* sweep with HYST low, both directions
echo "compdc: HYST low, sweeping INP up and down"
dc vcore 1.044 1.134 0.09m
meas dc lo_up find v(vcs) when v(out)=v(half) cross=1
set lo_up = $&lo_up
meas dc band_lo find v(vcs) when v(out)=$v10 cross=1
set band_lo = $&band_lo
meas dc band_hi find v(vcs) when v(out)=$v90 cross=1
set band_hi = $&band_hi
dc vcore 1.134 1.044 -0.09m
meas dc lo_dn find v(vcs) when v(out)=v(half) cross=1
set lo_dn = $&lo_dn

* sweep with HYST high, both directions
echo "compdc: HYST high, sweeping INP up and down"
alter vhyst dc = $vd
dc vcore 1.044 1.134 0.09m
meas dc hi_up find v(vcs) when v(out)=v(half) cross=1
set hi_up = $&hi_up
dc vcore 1.134 1.044 -0.09m
meas dc hi_dn find v(vcs) when v(out)=v(half) cross=1
set hi_dn = $&hi_dn

let fall_v = ($lo_up + $lo_dn)/2
let rise_v = ($hi_up + $hi_dn)/2
let hyst_rail_mv = (rise_v - fall_v)*1000
let gap_lo_mv = abs($lo_up - $lo_dn)*1000
let gap_hi_mv = abs($hi_up - $hi_dn)*1000
let band_mv = ($band_hi - $band_lo)*1000
echo "fall_v = $&fall_v"
echo "rise_v = $&rise_v"
echo "hyst_rail_mv = $&hyst_rail_mv"
echo "gap_lo_mv = $&gap_lo_mv"
echo "gap_hi_mv = $&gap_hi_mv"
echo "band_mv = $&band_mv"

* asserted: VCORE at 1.0 V, HYST high
echo "compdc: output levels and currents, asserted and released"
alter vcore dc = 1.0
op
let out_lo_mv = v(out)*1000
let i_ast_na = -i(vcomp)*1e9
set out_lo_mv = $&out_lo_mv
set i_ast_na = $&i_ast_na

* released: VCORE at 1.2 V, HYST low
alter vcore dc = 1.2
alter vhyst dc = 0
op
let out_hi_mv = ($vd - v(out))*1000
let i_rel_na = -i(vcomp)*1e9
echo "out_lo_mv = $out_lo_mv"
echo "out_hi_mv = $&out_hi_mv"
echo "i_ast_na = $i_ast_na"
echo "i_rel_na = $&i_rel_na"

* time the decisions, HYST low as in trim
* The rail steps to 1.08 mV past the static threshold (0.6 mV at the tap, half of ff_hot's LSB) from
* 9 mV on the other side.
echo "compdc: decisions at half an LSB, HYST low"
let thr = ($lo_up + $lo_dn)/2
alter vcore dc = $&thr
tran 0.1u 800u 0 0.5u
meas tran t_up when v(out)=v(half) rise=1 td=200u
meas tran t_dn when v(out)=v(half) fall=1 td=600u
let decide_up_us = (t_up - 200u)*1e6
let decide_down_us = (t_dn - 600u)*1e6
let decide_us = max(decide_up_us, decide_down_us)
echo "decide_up_us = $&decide_up_us"
echo "decide_down_us = $&decide_down_us"
echo "decide_us = $&decide_us"
.endc
.end
