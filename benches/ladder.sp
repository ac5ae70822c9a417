* ladder: M-2M ladder output current at all 64 codes; DNL against the end-point LSB (scripts/dnl.tcl)
*
* bod_ref biases bod_ladder_ctl (PB, NB); ctl feeds IR into the array's LIN and drives its switches.
* The tap as in the detector: OUT (the array's output) and SNK (the fixed sink) both sit on the 0.6 V
* divider tap, here two bench sources at 0.6 V, so the array's output current is read in vout and
* the sink in vsnk. DUMP is held by ctl's own diode. TRIM_EN low (no IR/128 offset).
* T pins: VCORE-level drivers through 10 kohm; code k sets T = k xor 32 (bit 5 inverted, R2).
* One mismatch sample per run: the code is changed with alter on the T drivers, never by reset,
* and each code is an operating point. Each code's row (code, OUT current, sink current, LIN) is
* appended to ladder_iout.txt in the run folder; the post script prints dnl_lsb.

xref VAON 0 PB NB bod_ref
xctl VAON 0 VCORE PB NB T5 T4 T3 T2 T1 T0 TEN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 LIN SNK DUMP
+ bod_ladder_ctl
xarr LIN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 OUT DUMP VAON 0 bod_ladder_array

vaon VAON 0 {vdd}
vcore VCORE 0 {vcore}
vout OUT 0 0.6
vsnk SNK 0 0.6

vt5 t5s 0 {vcore}
rt5 t5s T5 10k
vt4 t4s 0 0
rt4 t4s T4 10k
vt3 t3s 0 0
rt3 t3s T3 10k
vt2 t2s 0 0
rt2 t2s T2 10k
vt1 t1s 0 0
rt1 t1s T1 10k
vt0 t0s 0 0
rt0 t0s T0 10k
vten tens 0 0
rten tens TEN 10k

* a start for the operating point: the ladder's 40 pF gate line and the series stacks converge
* slowly from zero (the values are only a start; the solution is the circuit's own)
.nodeset v(LIN)=2.2 v(xarr.F5)=1.05 v(xarr.F4)=1.05 v(xarr.F3)=1.05 v(xarr.F2)=1.05
+ v(xarr.F1)=1.05 v(xarr.F0)=1.05 v(xarr.FT)=1.05

.csparam vc = {vcore}

.control
option reltol=1e-5
echo "code iout_a isnk_a vlin_v" > ladder_iout.txt
let code = 0
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let half = floor(rest/2)
    let kb = rest - 2*half
    let rest = half
    let tb = kb
    if $bit = 5
      let tb = 1 - kb
    end
    let tv = tb*vc
    alter vt$bit dc = $&tv
  end
  op
  let io = i(vout)
  let is = i(vsnk)
  let vl = v(LIN)
  echo "$&code $&io $&is $&vl" >> ladder_iout.txt
  let code = code + 1
end
.endc
.end
