vrefth: VREF threshold of vref_ok from a DC sweep down and up

vaon vaon 0 {vdd}
vhalf half 0 {vdd/2}
xref vaon 0 pb nb bod_ref

* COMP high, as bod_comp's output mirror holds it while VCORE is valid
vcomp comp_s 0 {vdd}
rcomp comp_s comp 100k
vcore_s vcore_s 0 {vcore}
rvcore vcore_s vcore 1
vten ten_s 0 0
rten ten_s trim_en 10k
xout vaon 0 vcore pb nb comp vref trim_en rst_n hyst det bod_out

* VREF from 0.6 V down to 0.1 V and back up as the sweep variable goes from 0 to 1. One sweep, so the
* rising leg starts from the falling leg's asserted state rather than from a fresh operating point.
vsweep sweep 0 0
bvref vref_s 0 v = 0.6 - 0.5*(1 - abs(2*v(sweep) - 1))
rvref vref_s vref 10k

* loads as in the whole-circuit fixture; the comparator's input on VREF is a gate, which draws no DC current
crst rst_n 0 1p
cdet det 0 10f

* Give Newton more iterations: with the default 100 and 50, a point near the threshold or the first
* point at ss_cold could fall back to a transient operating point that failed to restart bod_ref.
.options itl1=500 itl2=500

.control
save v(vref) v(rst_n) v(half) v(hyst) v(xout.rb) v(xout.compb) v(xout.aonb)
dc vsweep 0 1 0.25m
let n = length(v(vref)) - 1
let m = n/2
let lo = 0.1*v(half)[0]*2
let hi = 0.9*v(half)[0]*2

* check the states at both ends and at the turn
let released_start = (v(rst_n)[0] gt hi) and (v(hyst)[0] lt lo)
let asserted_turn = v(rst_n)[m] lt lo
let released_end = (v(rst_n)[n] gt hi) and (v(hyst)[n] lt lo)
let others = (vecmax(v(xout.rb)) lt lo) and (vecmax(v(xout.compb)) lt lo) and (vecmax(v(xout.aonb)) lt lo)
echo "vrefth: released at 0.6 V $&released_start, asserted at 0.1 V $&asserted_turn, released again $&released_end"
echo "vrefth: ref_ok, COMP and aon_ok true over the whole sweep $&others"

* count RST_N's crossings of VAON/2: one down, one up
let up = v(rst_n) gt v(half)
let steps = up[1,n] - up[0,n-1]
let flips = mean(abs(steps))*n
echo "vrefth: RST_N crosses VAON/2 $&flips times"

let states_ok = released_start and asserted_turn and released_end and others and (flips eq 2)
if states_ok
  meas dc th_fall find v(vref) when v(rst_n)=v(half) fall=1
  meas dc th_rise find v(vref) when v(rst_n)=v(half) rise=1
  let gap_mv = (th_rise - th_fall)*1000
  echo "vref_th_v = $&th_fall"
  echo "vref_th_v = $&th_rise"
  echo "vrefth: rising less falling $&gap_mv mV"
else
  echo "vrefth: the sweep did not show the states meant; vref_th_v is not printed"
end
.endc
.end
