* vrefth: the VREF level above which vref_ok lets RST_N release (whole circuit, code 32).
* VAON and VCORE valid, VREF at 0 V until the detector has settled; then VREF (through its 10 kohm) rises
* at 1 mV/us from 0.15 V to 0.55 V. With VCORE at 1.2 V the tap (0.667 V) is above VREF all the way, so
* COMP is high and ref_ok true: RST_N rises when vref_ok does. vref_th_v is VREF there.
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore})
vref_s vref_s 0 pwl(0 0 150u 0 155u 0.15 555u 0.55)
.control
save v(vref) v(rst_n) v(vaon)
tran 0.5u 560u 0 1u
meas tran vaon_end find v(vaon) at=550u
let half = vaon_end/2
set half = $&half
meas tran trel when v(rst_n)=$half rise=1
meas tran vref_th_v find v(vref) at=trel
.endc
.end
