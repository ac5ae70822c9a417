refloop: bod_ref loop gain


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
xln9 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln10 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln11 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln12 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln13 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln14 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln15 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln16 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln17 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln18 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln19 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln20 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln21 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln22 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln23 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln24 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln25 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln26 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln27 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln28 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln29 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln30 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln31 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln32 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln33 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln34 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln35 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln36 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln37 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln38 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln39 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln40 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln41 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln42 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln43 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln44 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln45 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln46 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln47 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln48 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln49 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln50 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln51 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln52 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln53 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln54 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln55 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln56 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln57 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln58 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln59 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln60 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln61 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln62 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln63 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln64 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln65 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln66 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln67 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln68 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln69 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln70 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln71 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln72 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln73 VAON NB 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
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

* start-up hints for the operating point, on all three copies: with x0's alone it failed at ss, 3.0 V, 0 C
.nodeset v(pb0)={vdd-0.8} v(nb0)=0.6 v(x0.nc)=1.3 v(pb1)={vdd-0.8} v(x1.nc)=1.3 v(x2.nc)=1.3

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
