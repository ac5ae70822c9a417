* cosim_smoke: a test of the d_cosim bridge to trim_top (Icarus), not of the detector
*
* Run from the project's root after `make rtl`:  ngspice -b tests/cosim_smoke.sp
* It exits 0 and prints smoke_ok = 1 when the search ends with DONE = 1, FAIL = 0 and CODE equal to
* the code the stand-in comparator was set up for, and the T pins show CODE_PIN outside trim: its
* power-up value before TRIM_EN rises, and CODE once a shadow register has been loaded with it and
* TRIM_EN has fallen; otherwise it exits 1.
*
* The stand-in comparator below is a behavioural source of this test deck only: it is not the IP.
* It reads the code back from the CODE pins and says DET = 1 (rail above the trip) when the forced
* core rail lies above trip(k) = VX - k LSB, with VX put half an LSB above the trip of code KEXP,
* so the largest k whose trip lies above the rail is KEXP: the search must end on it.

.param vtrim = 1.080
.param lsb = 2.34375m
.param kexp = 45
.param tstart = 10u
.param tprog = 895u
.param toff = 900u
* pins' format: T = k xor 32
.param texp = {kexp < 32 ? kexp + 32 : kexp - 32}
.csparam texp = {texp}

* core rail forced at the trim level; every driver below works at its levels
vcore vc 0 {vtrim}

* clock 1 MHz, 10 ns edges, TRIM_RST_N released at 5 us, TRIM_EN high from tstart to toff, all from
* drivers on the core rail through 10 kohm into 50 fF
vclk  clkd 0 pulse(0 {vtrim} 0.5u 10n 10n 490n 1u)
vtrst trstd 0 pwl(0 0 5u 0 5.01u {vtrim})
vten  tend 0 pwl(0 0 {tstart} 0 {tstart + 10n} {vtrim} {toff} {vtrim} {toff + 10n} 0)
rclk  clkd clk 10k
rtrst trstd trst 10k
rten  tend ten 10k
cclk  clk 0 50f
ctrst trst 0 50f
cten  ten 0 50f

* analog to digital at half the core rail (one threshold, so no unknown state reaches the logic)
abridge_in [clk trst ten det] [dclk dtrst dten ddet] bin
.model bin adc_bridge(in_low = 0.54 in_high = 0.54 rise_delay = 1n fall_delay = 1n)

* CODE_PIN from a shadow register that powers up at 22 (010110b) and is loaded with CODE at tprog
vprog prog 0 pwl(0 0 {tprog} 0 {tprog + 10n} {vtrim})
abridge_prog [prog] [dprog] bin
ash5 dk5 dprog NULL NULL dcp5 NULL shadow0
ash4 dk4 dprog NULL NULL dcp4 NULL shadow1
ash3 dk3 dprog NULL NULL dcp3 NULL shadow0
ash2 dk2 dprog NULL NULL dcp2 NULL shadow1
ash1 dk1 dprog NULL NULL dcp1 NULL shadow1
ash0 dk0 dprog NULL NULL dcp0 NULL shadow0
.model shadow0 d_dff(ic = 0 clk_delay = 10n rise_delay = 1n fall_delay = 1n)
.model shadow1 d_dff(ic = 1 clk_delay = 10n rise_delay = 1n fall_delay = 1n)

* the logic
acosim [dclk dtrst dten ddet dcp5 dcp4 dcp3 dcp2 dcp1 dcp0]
+ [dt5 dt4 dt3 dt2 dt1 dt0 dk5 dk4 dk3 dk2 dk1 dk0 ddone dfail] trim_logic
.model trim_logic d_cosim(simulation = "ivlng" sim_args = ["build/rtl/trim_top_cosim.vvp"])

* digital to analog at core rail levels with 10 ns edges
abridge_out [dt5 dt4 dt3 dt2 dt1 dt0 dk5 dk4 dk3 dk2 dk1 dk0 ddone dfail]
+ [t5 t4 t3 t2 t1 t0 k5 k4 k3 k2 k1 k0 done fail] bout
.model bout dac_bridge(out_low = 0 out_high = {vtrim} out_undef = {vtrim / 2} t_rise = 10n t_fall = 10n)

* stand-in comparator (test deck only): ladder code k read from the pins, bit 5 inverted
bk kk 0 v = 32 * (1 - u(v(t5) - 0.54)) + 16 * u(v(t4) - 0.54) + 8 * u(v(t3) - 0.54)
+ + 4 * u(v(t2) - 0.54) + 2 * u(v(t1) - 0.54) + u(v(t0) - 0.54)
bdet detd 0 v = {vtrim} * u(v(vc) - ({vtrim} + ({kexp} + 0.5) * {lsb} - v(kk) * {lsb}))
rdet detd det 10k
cdet det 0 50f

.options method = gear
.tran 20n 1000u 0 100n
.save v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0) v(done) v(fail) v(kk) v(det)

.control
set noaskquit
run
* the search's result just before TRIM_EN falls, then the pins at the end
meas tran t_done when v(done) = 0.54 rise = 1
meas tran kfin find v(kk) at = 890u
meas tran k5a find v(k5) at = 890u
meas tran k4a find v(k4) at = 890u
meas tran k3a find v(k3) at = 890u
meas tran k2a find v(k2) at = 890u
meas tran k1a find v(k1) at = 890u
meas tran k0a find v(k0) at = 890u
meas tran donea find v(done) at = 890u
meas tran faila find v(fail) at = 890u
let cfin = 32 * (k5a gt 0.54) + 16 * (k4a gt 0.54) + 8 * (k3a gt 0.54) + 4 * (k2a gt 0.54) + 2 * (k1a gt 0.54) + (k0a gt 0.54)
let dfin = donea gt 0.54
let ffin = faila gt 0.54
meas tran t5b find v(t5) at = 8u
meas tran t4b find v(t4) at = 8u
meas tran t3b find v(t3) at = 8u
meas tran t2b find v(t2) at = 8u
meas tran t1b find v(t1) at = 8u
meas tran t0b find v(t0) at = 8u
let tstart = 32 * (t5b gt 0.54) + 16 * (t4b gt 0.54) + 8 * (t3b gt 0.54) + 4 * (t2b gt 0.54) + 2 * (t1b gt 0.54) + (t0b gt 0.54)
let tpins = 32 * (v(t5) gt 0.54) + 16 * (v(t4) gt 0.54) + 8 * (v(t3) gt 0.54) + 4 * (v(t2) gt 0.54) + 2 * (v(t1) gt 0.54) + (v(t0) gt 0.54)
let tend = tpins[length(tpins) - 1]
echo "code = $&cfin"
echo "k = $&kfin"
echo "done = $&dfin"
echo "fail = $&ffin"
echo "t_before_trim = $&tstart"
echo "t_after_trim = $&tend"
let ok = (cfin eq texp) and (dfin eq 1) and (ffin eq 0) and (tstart eq 22) and (tend eq texp)
echo "smoke_ok = $&ok"
if ok = 1
  quit 0
else
  quit 1
end
.endc
.end
