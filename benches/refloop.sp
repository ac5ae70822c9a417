refloop: loop gain of the bod_ref beta multiplier, loop broken at the gate line NB
* The loop runs NB -> M2 array -> PB -> M4 -> NC -> M5 -> NB. Only the ports are reachable, so the
* loop is broken at the gate line NB by forcing it with a voltage source (DC = the closed-loop
* operating point, plus the AC test signal): NB no longer depends on what the loop returns, and
* the return arrives as the current that M4 pushes (through M5) into the forced node.
*   x0: closed loop at its operating point (started by the .nodeset hint below).
*   x1: NB forced to x0's NB plus 1 V AC; PB free. Source current i1 = Y*v - ir.
*   x2: NB forced the same way, PB held at x0's PB (AC 0), so nothing returns. i2 = Y*v.
* Y is the whole admittance of the NB node with its real loads (M1's diode, the M2 gates, MR, the
* NB wire, the external unit gates) as the closed loop presents it, and ir the returned current, so
* the loop gain is T = ir/(Y*v) = 1 - i1/i2 (positive at DC: positive feedback). Each instance has
* the loads of refstart: 9 unit gates on PB and 9 on NB (its 8 loads and its measuring copy).
* Figures: loop_gain (peak |T| over 0.1 Hz .. 1 GHz), loop_gain_dc (|T| at 0.1 Hz),
* f_peak_hz (where the peak lies). If x0 is not running (NB < 0.3 V), loop_gain is printed as 99.


vaon vaon 0 {vdd}

.subckt refload VAON PB NB
xlp1 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp2 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp3 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp4 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp5 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp6 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp7 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp8 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln1 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln2 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln3 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln4 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln5 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln6 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln7 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln8 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp9 0 PB VAON VAON sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln9 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends refload

* x0: closed loop
x0 vaon 0 pb0 nb0 bod_ref
xl0 vaon pb0 nb0 refload
* x1: loop broken at NB, PB free
x1 vaon 0 pb1 nb1 bod_ref
xl1 vaon pb1 nb1 refload
e1 e1o 0 nb0 0 1
vt1 e1o nb1 dc 0 ac 1
* x2: NB forced as in x1, PB held at its operating point
x2 vaon 0 pb2 nb2 bod_ref
xl2 vaon pb2 nb2 refload
e2 e2o 0 nb0 0 1
vt2 e2o nb2 dc 0 ac 1
e2p pb2 0 pb0 0 1

* start-up hint for x0's operating point
.nodeset v(pb0)={vdd-0.8} v(nb0)=0.6 v(x0.nc)=1.3

.control
save v(nb0) v(pb0) v(pb1) i(vt1) i(vt2)
op
set vnb0 = "$&v(nb0)"
echo "operating point: v(nb0) $&v(nb0) V, v(pb0) $&v(pb0) V, v(pb1) $&v(pb1) V"
ac dec 20 0.1 1e9
let t = 1 - i(vt1)/i(vt2)
let tm = mag(t)
let tmax = vecmax(tm)
let tdc = tm[0]
let ph0 = 180/pi*ph(t)[0]
* frequency of the first point at the peak
let fr = real(frequency)
let k = 0
let f_peak_hz = fr[0]
while k lt length(tm)
  if tm[k] ge tmax
    let f_peak_hz = fr[k]
    break
  end
  let k = k + 1
end
echo "loop phase at 0.1 Hz = $&ph0 degrees"
if $vnb0 lt 0.3
  echo "refloop: x0 did not reach the running state; loop_gain printed as 99"
  let tmax = 99
end
echo "loop_gain = $&tmax"
echo "loop_gain_dc = $&tdc"
echo "f_peak_hz = $&f_peak_hz"
.endc
.end
