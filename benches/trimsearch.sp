* trimsearch: the trim procedure with trim_top in the loop

.include $ROOT/benches/fixture.inc
.include $ROOT/spice/guetrim.spice

.param vtrim = 1.080
.param wait = 100
* times (s)
.param tramp = 10u
* settling before the search: the ladder's gate line charges from IR for most of a millisecond
.param trel = 0.8m
.param ten = {trel + 10u}
.param toff = {ten + 3u + (6 + 4) * (wait + 1) * 1u + 5u}
.param tprog = {toff - 3u}
.param tup = {toff + 5u}
.param tcheck = {tup + 10u + 50u}
.param twin = {tcheck + 10u}
.param tlast = {twin + 400u}
.csparam tchk_code = {toff - 1u}
.csparam tset1 = {trel - 110u}
.csparam tset2 = {trel - 100u}
.csparam tset3 = {trel - 10u}
.csparam tset4 = {trel}
.csparam tchk_rel = {tcheck}
.csparam tfall = {tcheck}
.csparam tstop = {tlast + 2u}

* always-on rail (10 us ramp) and the threshold
vaon_s vaon_s 0 pwl(0 0 {tramp} {vdd})
vref_s vref_s 0 pwl(0 0 {tramp} 0.6)
* core rail: forced to 1.080 V, then 1.2 V, then the trip window
vcore_s vcore_s 0 pwl(0 0 {tramp} 0 {2 * tramp} {vtrim} {tup} {vtrim} {tup + 10u} 1.2
+ {tcheck} 1.2 {twin} 1.100 {tlast} 1.060)

* tester: TRIM_EN high from ten to toff (the fixture's driver on the core rail), TRIM_RST_N released
* at trel from a driver on the core rail through 10 kohm into the logic's input
vcten cten 0 pwl(0 0 {ten} 0 {ten + 10n} 1 {toff} 1 {toff + 10n} 0)
vtrst trstd 0 pwl(0 0 {trel} 0 {trel + 10n} {vtrim})
rtrst trstd trst 10k
ctrst trst 0 10f
* CLK 1 MHz: a digital clock, since it enters the logic alone (an analog clock's edges cost five
* times the time steps)
vcntl cntl 0 1
aosc  cntl dclk osc1m
.model osc1m d_osc(cntl_array = [0 2] freq_array = [1e6 1e6] duty_cycle = 0.5 init_phase = 180
+ rise_delay = 10n fall_delay = 10n)

* into the logic at half the trim level (one threshold: no unknown state reaches the logic)
ain [trst trim_en det] [dtrst dten ddet] bin
.model bin adc_bridge(in_low = {vtrim / 2} in_high = {vtrim / 2} rise_delay = 1n fall_delay = 1n)

* fuse shadow: zero from power-up, loaded with CODE at tprog, never reset by RST_N
vprog prog 0 pwl(0 0 {tprog} 0 {tprog + 10n} 1)
aprog [prog] [dprog] bin
ash5 dk5 dprog NULL NULL dcp5 NULL shadow
ash4 dk4 dprog NULL NULL dcp4 NULL shadow
ash3 dk3 dprog NULL NULL dcp3 NULL shadow
ash2 dk2 dprog NULL NULL dcp2 NULL shadow
ash1 dk1 dprog NULL NULL dcp1 NULL shadow
ash0 dk0 dprog NULL NULL dcp0 NULL shadow
.model shadow d_dff(ic = 0 clk_delay = 10n rise_delay = 1n fall_delay = 1n)
* the trim logic; its outputs leave 100 ns after the clock edge. Icarus cannot step back: an
* analog step rejected after the logic has run past it stops the run ("time reversal"), so the
* control section restores ngspice's usual truncation-error tolerance (xtrtol), which XSPICE
* otherwise tightens to 1 and with it rejects steps at the comparator's edges.
alogic [dclk dtrst dten ddet dcp5 dcp4 dcp3 dcp2 dcp1 dcp0]
+ [dc5 dc4 dc3 dc2 dc1 dc0 dk5 dk4 dk3 dk2 dk1 dk0 ddone dfail] trim_logic
.model trim_logic d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/rtl/trim_top_cosim.vvp"]
+ delay = 100n)
* out of the logic: 0/1 V with 10 ns edges; T drives the fixture's control nodes of the T pins
aout [dc5 dc4 dc3 dc2 dc1 dc0 dk5 dk4 dk3 dk2 dk1 dk0 ddone dfail]
+ [c5 c4 c3 c2 c1 c0 k5 k4 k3 k2 k1 k0 done fail] bout
.model bout dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 10n t_fall = 10n)

* abstol: the detector's currents are nA (an LSB branch 1.6 nA); with the default 1 pA the power-up
* at 0 C stalls. rshunt (1 pA a volt on every node) lets the comparator's regenerative edge converge.
* chgtol 1e-15: with the configuration's 1e-16 the ss_cold run stopped on "timestep too small" at a
* code change of the search (doc/failures.md).
.options method = gear reltol = 1e-4 chgtol = 1e-15 abstol = 1e-15 rshunt = 1e12
.save v(vaon) v(vcore) v(rst_n) v(det) v(trim_en) v(xdut.tap) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(k5) v(k4) v(k3) v(k2) v(k1) v(k0) v(done) v(fail)

.control
set xtrtol = 7
* steps of at most 0.5 us: with 1 us the run stopped on "timestep too small" at the last bit decision
* (1.018 ms) at every corner (doc/failures.md)
* nothing after the trip is measured: stop once RST_N is low in the window
stop when time > $&tfall when v(rst_n) < 0.2
tran 0.1u $&tstop 0 0.5u
* the code and flags at the end of the search, just before TRIM_EN falls
* (control vectors are named apart from the nodes: a let on a node's name overwrites its vector)
meas tran k5a find v(k5) at = $&tchk_code
meas tran k4a find v(k4) at = $&tchk_code
meas tran k3a find v(k3) at = $&tchk_code
meas tran k2a find v(k2) at = $&tchk_code
meas tran k1a find v(k1) at = $&tchk_code
meas tran k0a find v(k0) at = $&tchk_code
meas tran c5a find v(c5) at = $&tchk_code
meas tran c4a find v(c4) at = $&tchk_code
meas tran c3a find v(c3) at = $&tchk_code
meas tran c2a find v(c2) at = $&tchk_code
meas tran c1a find v(c1) at = $&tchk_code
meas tran c0a find v(c0) at = $&tchk_code
meas tran donea find v(done) at = $&tchk_code
meas tran faila find v(fail) at = $&tchk_code
let fcode = 32 * (k5a gt 0.5) + 16 * (k4a gt 0.5) + 8 * (k3a gt 0.5) + 4 * (k2a gt 0.5) + 2 * (k1a gt 0.5) + (k0a gt 0.5)
let fcode_k = fcode + 32 - 64 * (k5a gt 0.5)
let fpins = 32 * (c5a gt 0.5) + 16 * (c4a gt 0.5) + 8 * (c3a gt 0.5) + 4 * (c2a gt 0.5) + 2 * (c1a gt 0.5) + (c0a gt 0.5)
let fdone = donea gt 0.5
let ffail = faila gt 0.5
* DONE and FAIL at the end of the run (the trip)
let last = length(v(done)) - 1
let fdonez = v(done)[last] gt 0.5
let ffailz = v(fail)[last] gt 0.5
* held: every output's swing from the search's end to the trip under half a volt, so no bit moved
* even for a while (the pins then come from the shadow)
meas tran k5h max v(k5) from = $&tchk_code
meas tran k5l min v(k5) from = $&tchk_code
meas tran k4h max v(k4) from = $&tchk_code
meas tran k4l min v(k4) from = $&tchk_code
meas tran k3h max v(k3) from = $&tchk_code
meas tran k3l min v(k3) from = $&tchk_code
meas tran k2h max v(k2) from = $&tchk_code
meas tran k2l min v(k2) from = $&tchk_code
meas tran k1h max v(k1) from = $&tchk_code
meas tran k1l min v(k1) from = $&tchk_code
meas tran k0h max v(k0) from = $&tchk_code
meas tran k0l min v(k0) from = $&tchk_code
meas tran c5h max v(c5) from = $&tchk_code
meas tran c5l min v(c5) from = $&tchk_code
meas tran c4h max v(c4) from = $&tchk_code
meas tran c4l min v(c4) from = $&tchk_code
meas tran c3h max v(c3) from = $&tchk_code
meas tran c3l min v(c3) from = $&tchk_code
meas tran c2h max v(c2) from = $&tchk_code
meas tran c2l min v(c2) from = $&tchk_code
meas tran c1h max v(c1) from = $&tchk_code
meas tran c1l min v(c1) from = $&tchk_code
meas tran c0h max v(c0) from = $&tchk_code
meas tran c0l min v(c0) from = $&tchk_code
meas tran doneh max v(done) from = $&tchk_code
meas tran donel min v(done) from = $&tchk_code
meas tran failh max v(fail) from = $&tchk_code
meas tran faill min v(fail) from = $&tchk_code
let kswing = (k5h - k5l) + (k4h - k4l) + (k3h - k3l) + (k2h - k2l) + (k1h - k1l) + (k0h - k0l)
let cswing = (c5h - c5l) + (c4h - c4l) + (c3h - c3l) + (c2h - c2l) + (c1h - c1l) + (c0h - c0l)
let fswing = (doneh - donel) + (failh - faill)
let fheld = (kswing lt 0.5) and (cswing lt 0.5) and (fswing lt 0.5) and (fpins eq fcode)
* release: RST_N high 50 us after VCORE reached 1.2 V
meas tran rstr find v(rst_n) at = $&tchk_rel
meas tran vaonr find v(vaon) at = $&tchk_rel
let frel = rstr ge 0.9 * vaonr
* the falling trip after the trim
let vhalf = vaonr / 2
meas tran trip_v find v(vcore) when v(rst_n) = $&vhalf fall = 1 td = $&tfall
* settled before the search?
meas tran tapa avg v(xdut.tap) from = $&tset1 to = $&tset2
meas tran tapb avg v(xdut.tap) from = $&tset3 to = $&tset4
let fdrift = 1800 * abs(tapb - tapa)
echo "settle_drift_mv = $&fdrift"
echo "code = $&fcode"
echo "code_k = $&fcode_k"
echo "done = $&fdone"
echo "fail = $&ffail"
echo "done_end = $&fdonez"
echo "fail_end = $&ffailz"
echo "code_held = $&fheld"
echo "release_ok = $&frel"
.endc
.end
