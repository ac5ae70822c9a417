refstart: bod_ref start-up from the zero state, always-on ramps of 10 us and 10 ms
* The reference with its loads: PB and NB each drive 8 unit gates (2u/8u, as the other blocks copy
* them) plus one unit copy that measures the current. The copies' drains follow PB and NB (PMOS
* copy VSD = VSG of M3, NMOS copy VDS = VGS of M1), so each copy carries IU itself.
* VAON ramps from 0 V to {vdd} through 100 ohm; the transients start with every node at 0 V (uic),
* which is the loop's zero state. The current at the end of each ramp, averaged over the last
* 10 us (fast) or 0.5 ms (slow) after a long settling time, is divided by the operating-point value.
* The operating point is a .op at VAON = {vdd} whose loop is started by the .nodeset below (a hint
* that the transients never see: they use uic). If that .op does not reach the running state
* (copy current outside 5..200 nA), every iref_ratio is printed as 0, which fails.
* Figures: iref_ratio (four values: PMOS and NMOS copy, 10 us and 10 ms ramp); iu_na (IU, PMOS
* copy, from the .op); iu_end_na and iaon_na (IU and bod_ref's own VAON current, averaged at the
* end of the 10 ms run); iu_v30_na, iu_v36_na and line_pct (IU from .op at VAON = 3.0 and 3.6 V,
* at this corner's process and temperature, and their difference over IU in percent).

.param tr=10u

vsrc src 0 dc {vdd} pwl(0 0 {tr} {vdd})
rsrc src vaon 100
* ammeter: bod_ref's own current from VAON
vdut vaon vaon_r 0
xref vaon_r 0 pb nb bod_ref

* loads: 8 unit PMOS gates on PB (drains at VSS) and 8 unit NMOS gates on NB (drains at VAON)
xlp1 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp2 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp3 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp4 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp5 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp6 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp7 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp8 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln1 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln2 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln3 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln4 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln5 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln6 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln7 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln8 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* measuring copies: PMOS unit sourcing into a drain held at PB, NMOS unit sinking from a drain held at NB
xmp dmp pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vmp dmp bmp 0
ebp bmp 0 pb 0 1
xmn dmn nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vmn bmn dmn 0
ebn bmn 0 nb 0 1

* start-up hint for the .op only (the transients use uic and start at 0 V everywhere)
.nodeset v(pb)={vdd-0.8} v(nb)=0.6 v(xref.nc)=1.3

.control
save i(vmp) i(vmn) i(vdut) v(vaon) v(pb) v(nb)
* control variables (set) outlive the plots that each analysis makes; vectors do not
let vdc0 = @vsrc[dc]
set vnom = "$&vdc0"
* operating point at full supply
op
set iopp = "$&i(vmp)"
set iopn = "$&i(vmn)"
echo "operating point: PMOS copy $iopp A, NMOS copy $iopn A, v(nb) $&v(nb) V, v(pb) $&v(pb) V"
let ok = ($iopp gt 5e-9) and ($iopp lt 200e-9) and ($iopn gt 5e-9) and ($iopn lt 200e-9)
set okv = "$&ok"
* line regulation at this corner: IU at 3.0 and 3.6 V (.op, same hint)
alter vsrc dc=3.0
op
set i30 = "$&i(vmp)"
alter vsrc dc=3.6
op
set i36 = "$&i(vmp)"
alter vsrc dc=$vnom
let iu_na = $iopp*1e9
let iu_v30_na = $i30*1e9
let iu_v36_na = $i36*1e9
let line_pct = 100*($i36 - $i30)/$iopp
echo "iu_na = $&iu_na"
echo "iu_v30_na = $&iu_v30_na"
echo "iu_v36_na = $&iu_v36_na"
echo "line_pct = $&line_pct"
let lok = ($i30 gt 5e-9) and ($i36 gt 5e-9)
if lok = 0
  echo "refstart: an .op at 3.0 or 3.6 V did not reach the running state; iu_v30_na, iu_v36_na, line_pct are void"
end

* ramp of 10 us, 190 us of settling
tran 20n 200u 0 50n uic
meas tran ipf avg i(vmp) from=190u to=200u
meas tran inf avg i(vmn) from=190u to=200u
let rpf = ipf/$iopp
let rnf = inf/$iopn
set rpfv = "$&rpf"
set rnfv = "$&rnf"

* ramp of 10 ms, 2 ms of settling
alterparam tr=10m
reset
tran 1u 12m 0 20u uic
meas tran ips avg i(vmp) from=11.5m to=12m
meas tran ins avg i(vmn) from=11.5m to=12m
meas tran iaon avg i(vdut) from=11.5m to=12m
let rps = ips/$iopp
let rns = ins/$iopn
set rpsv = "$&rps"
set rnsv = "$&rns"
let iaon_na = iaon*1e9
let iu_end_na = ips*1e9
echo "iu_end_na = $&iu_end_na"
echo "iaon_na = $&iaon_na"

if $okv = 0
  echo "refstart: the .op did not reach the running state; every iref_ratio is printed as 0"
  set rpfv = 0
  set rnfv = 0
  set rpsv = 0
  set rnsv = 0
end
echo "iref_ratio = $rpfv"
echo "iref_ratio = $rnfv"
echo "iref_ratio = $rpsv"
echo "iref_ratio = $rnsv"
.endc
.end
