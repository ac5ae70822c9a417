* ladder: M-2M ladder output current at all 64 codes; DNL against the end-point LSB (scripts/dnl.tcl)
*
* bod_ref biases bod_ladder_ctl (PB, NB); ctl feeds IR into the array's LIN and drives its switches.
* The tap as in the detector: OUT (the array's output) and SNK (the fixed sink) both sit on the 0.6 V
* divider tap, here two bench sources at 0.6 V, so the array's output current is read in vout and
* the sink in vsnk. DUMP is held by ctl's own diode. TRIM_EN low (no IR/128 offset).
* T pins: VCORE-level drivers through 10 kohm; code k sets T = k xor 32 (bit 5 inverted, R2).
* One transient steps through the 64 codes (one mismatch sample, one run): after tset the T
* drivers count in binary, one code every th = 40 us with 100 ns edges. The output current of each code is read
* 0.5 us before its step ends (settled to about 0.005 LSB: the gate line LIN, 40 pF, takes up the
* switch gates' charge with a time constant of about 15 us). Steps up to 5 us and trtol=7: about 3
* minutes a run. Steps up to 5 us with trtol=20 (near a minute) agreed with 2 us steps and trtol=7
* within 0.001 LSB, but one of 20 mismatch samples at ff_hot stopped on "timestep too small" at a code
* change. A row a code (code, OUT
* current, sink current, LIN) goes to ladder_iout.txt in the run folder; the post script
* (scripts/dnl.tcl) prints dnl_lsb. An operating point per code is not used: Newton failed at
* some codes and ngspice's transient-op fallback left LIN uncharged.

xref VAON 0 PB NB bod_ref
xctl VAON 0 VCORE PB NB T5 T4 T3 T2 T1 T0 TEN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 LIN SNK DUMP
+ bod_ladder_ctl
xarr LIN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 OUT DUMP VAON 0 bod_ladder_array

vaon VAON 0 {vdd}
vcore VCORE 0 {vcore}
vout OUT 0 0.6
vsnk SNK 0 0.6

* T pins: a binary counter from code 0 to 63 (T = k xor 32), VCORE-level drivers through 10 kohm
.param th=40u tr=100n tset=800u
vt5 t5s 0 pulse({vcore} 0 {tset+32*th} {tr} {tr} {32*th-tr} {64*th})
rt5 t5s T5 10k
vt4 t4s 0 pulse(0 {vcore} {tset+16*th} {tr} {tr} {16*th-tr} {32*th})
rt4 t4s T4 10k
vt3 t3s 0 pulse(0 {vcore} {tset+8*th} {tr} {tr} {8*th-tr} {16*th})
rt3 t3s T3 10k
vt2 t2s 0 pulse(0 {vcore} {tset+4*th} {tr} {tr} {4*th-tr} {8*th})
rt2 t2s T2 10k
vt1 t1s 0 pulse(0 {vcore} {tset+2*th} {tr} {tr} {2*th-tr} {4*th})
rt1 t1s T1 10k
vt0 t0s 0 pulse(0 {vcore} {tset+th} {tr} {tr} {th-tr} {2*th})
rt0 t0s T0 10k
vten tens 0 0
rten tens TEN 10k

* Initial state: .ic holds the reference near its operating point (the values of the nominal runs at
* tt; ss_cold and ff_hot differ by 0.15 V at most), the ladder's gate line and feet, and the level
* shifters' outputs on the side code 0 puts them, while ngspice solves the operating point; the
* transient starts from it and settles for tset = 800 us at code 0 (the reference and LIN reach 1e-4
* by about 600 us at ss_cold) before the first code is read. Not used, each for a reason met: a free
* operating point (at ss_cold gmin and source stepping failed and ngspice's transient-op fallback left
* LIN at 1.78 V instead of 2.41 V); a power-up ramp of VAON from 0 (its t = 0 point is singular, the
* trim stack's nodes float with NB at 0, and at ss_cold the run then lost 2 nA of IR to the substrate
* for good: 0.10 LSB of false DNL); the same .ic with uic (no operating point): the reference's
* start-up capacitor then starts uncharged, its start-up device kicks PB to 0.15 V in the first ns,
* and 3 to 4 of 20 mismatch samples at tt stopped on "timestep too small" at node PB within the first
* 30 us, with KLU or Sparse. The solver is Sparse 1.3 (this line overrides the configuration's KLU:
* KLU cannot hold .ic nodes through the operating point, "the needed element doesn't exist").
.ic v(PB)={vdd-0.75} v(NB)=0.59 v(LIN)=2.2 v(DUMP)=0.63
+ v(xref.NC)=1.35 v(xref.ND)=0.59 v(xref.NS)=0.070 v(xref.X)=0
+ v(xref.NR1)=0.065 v(xref.NR2)=0.060 v(xref.NR3)=0.055 v(xref.NR4)=0.050 v(xref.NR5)=0.045
+ v(xref.NR6)=0.040 v(xref.NR7)=0.035 v(xref.NR8)=0.030 v(xref.NR9)=0.025 v(xref.NR10)=0.020
+ v(xref.NR11)=0.015 v(xref.NR12)=0.010 v(xref.NR13)=0.005
+ v(xarr.F5)=1.05 v(xarr.F4)=1.05 v(xarr.F3)=1.05 v(xarr.F2)=1.05 v(xarr.F1)=1.05 v(xarr.F0)=1.05
+ v(xarr.FT)=1.05
+ v(D5)=0 v(DB5)={vdd} v(D4)=0 v(DB4)={vdd} v(D3)=0 v(DB3)={vdd} v(D2)=0 v(DB2)={vdd}
+ v(D1)=0 v(DB1)={vdd} v(D0)=0 v(DB0)={vdd}
.csparam thc = {th}
.csparam tsetc = {tset}
.options itl1=500 method=gear reltol=1e-4 trtol=7 sparse

.control
save i(vout) i(vsnk) v(LIN)
tran 2u 3360u 0 5u
echo "code iout_a isnk_a vlin_v" > ladder_iout.txt
let code = 0
while code < 64
  let t2 = tsetc + (code + 1)*thc - 0.5e-6
  meas tran io find i(vout) at=$&t2
  meas tran is find i(vsnk) at=$&t2
  meas tran vl find v(LIN) at=$&t2
  echo "$&code $&io $&is $&vl" >> ladder_iout.txt
  let code = code + 1
end
.endc
.end
