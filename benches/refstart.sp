refstart: bod_ref start-up from its zero state

.param tr=10u

vsrc src 0 dc {vdd} pwl(0 0 {tr} {vdd})
rsrc src vaon 100
* ammeter: bod_ref's own current from VAON
vdut vaon vaon_r 0
xref vaon_r 0 pb nb bod_ref

* loads as the detector has them (counted from build/netlist): NB drives 73 unit NMOS gates (2u/8u) in the
* ladder control and the output stage and the output stage's VREF sink, PB 8 unit PMOS gates (2u/8u) in
* the control, comparator and output stage. One of each count is the measuring copy below; the rest are here, PMOS
* drains at VSS and NMOS drains at VAON.
xlp1 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp2 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp3 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp4 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp5 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp6 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlp7 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln1 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln2 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln3 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln4 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln5 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln6 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln7 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln8 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln9 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln10 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln11 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln12 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln13 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln14 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln15 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln16 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln17 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln18 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln19 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln20 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln21 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln22 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln23 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln24 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln25 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln26 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln27 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln28 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln29 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln30 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln31 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln32 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln33 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln34 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln35 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln36 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln37 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln38 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln39 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln40 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln41 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln42 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln43 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln44 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln45 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln46 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln47 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln48 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln49 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln50 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln51 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln52 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln53 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln54 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln55 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln56 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln57 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln58 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln59 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln60 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln61 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln62 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln63 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln64 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln65 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln66 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln67 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln68 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln69 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln70 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln71 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xln72 vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* the output stage's VREF sink: ten 0.5/8 um NMOS in series from a drain held at 0.6 V
vsink sink 0 0.6
xls1 sink nb sk1 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls2 sk1 nb sk2 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls3 sk2 nb sk3 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls4 sk3 nb sk4 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls5 sk4 nb sk5 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls6 sk5 nb sk6 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls7 sk6 nb sk7 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls8 sk7 nb sk8 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls9 sk8 nb sk9 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xls10 sk9 nb 0 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* measuring copies: PMOS unit sourcing into a drain held at PB, NMOS unit sinking from a drain held at NB
xmp dmp pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vmp dmp bmp 0
ebp bmp 0 pb 0 1
xmn dmn nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vmn bmn dmn 0
ebn bmn 0 nb 0 1

* start-up hint for the .op only (the transients use uic and start at 0 V everywhere). Every node of
* the loop is hinted: with PB, NB and NC alone, Newton failed at x_ss_rcbcs_0c, and ngspice's transient
* fallback evaluates the supply's ramp at its start and returns the all-zero state as converged.
.nodeset v(pb)={vdd-0.8} v(nb)=0.65 v(xref.nc)=1.45 v(xref.nd)=0.65 v(xref.ns)=0.065 v(xref.x)=0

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
