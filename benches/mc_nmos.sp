* mc_nmos: Monte Carlo and characterisation deck for the ladder sizing (scripts/ladder_size.tcl)
*
* Not a signoff bench: scripts/ladder_size.tcl (make size) runs it on its own in build/size/ with the
* kit's .spiceinit beside it. The script writes mc_params.inc there: the kit's cornerMOShv.lib section,
* .temp, .option seed and the parameters below. The deck writes three files in the run folder:
*   nmos_sweep.dat  one nominal sg13_hv NMOS (mm_ok=0: no mismatch draw), gate swept, source at {vsn}
*                   (columns: vg id vg gm/id)
*   pmos_sweep.dat  one nominal sg13_hv PMOS, gate at 0, drain at {vdp}, source swept, well held
*                   {vbsp} above the source as the steering switches' wells sit at LIN, one ladder
*                   VGS above the feet (columns: vsg id gm/id)
*   mc_samples.dat  drain currents of 2 x 200 sg13_hv NMOS, each its own instance (its own mismatch
*                   draw), gates at {vg_lo} and {vg_hi}, source and bulk at 0, drain at {vds}
*                   (wrdata with vector names: one header line, one row)
.include mc_params.inc

* mode = 1: the nominal devices and their sweeps; mode = 2: the Monte Carlo arrays and one op.
.csparam mode = {mode}
.csparam vsn = {vsn}
.if (mode == 1)
* ---- nominal devices for the inversion-level extraction ----
vgn gn 0 {vsn + 1.0}
vsn sn 0 {vsn}
vdn dn 0 {vsn + 2.0}
xnom dn gn sn 0 sg13_hv_nmos w={wmc} l={lmc} ng=1 m=1 as={wmc*0.29e-6} ad={wmc*0.29e-6}
+ ps={2*(wmc+0.29e-6)} pd={2*(wmc+0.29e-6)} mm_ok=0
vsp sp 0 1.0
vdp dp 0 {vdp}
ewell wl 0 sp 0 1
vwell wl2 wl {vbsp}
xpnom dp 0 sp wl2 sg13_hv_pmos w={wmc} l={lmc} ng=1 m=1 as={wmc*0.29e-6} ad={wmc*0.29e-6}
+ ps={2*(wmc+0.29e-6)} pd={2*(wmc+0.29e-6)} mm_ok=0

.else
* ---- Monte Carlo arrays: 200 devices at each inversion level ----
.subckt mcu g dd wmc=5u lmc=5u
vm dd d 0
xm d g 0 0 sg13_hv_nmos w={wmc} l={lmc} ng=1 m=1 as={wmc*0.29e-6} ad={wmc*0.29e-6}
+ ps={2*(wmc+0.29e-6)} pd={2*(wmc+0.29e-6)}
.ends
.subckt mc10 g dd
xa g dd mcu
xb g dd mcu
xc g dd mcu
xd g dd mcu
xe g dd mcu
xf g dd mcu
xg g dd mcu
xh g dd mcu
xi g dd mcu
xj g dd mcu
.ends
.subckt mc200 g dd
x01 g dd mc10
x02 g dd mc10
x03 g dd mc10
x04 g dd mc10
x05 g dd mc10
x06 g dd mc10
x07 g dd mc10
x08 g dd mc10
x09 g dd mc10
x10 g dd mc10
x11 g dd mc10
x12 g dd mc10
x13 g dd mc10
x14 g dd mc10
x15 g dd mc10
x16 g dd mc10
x17 g dd mc10
x18 g dd mc10
x19 g dd mc10
x20 g dd mc10
.ends
vglo glo 0 {vg_lo}
vghi ghi 0 {vg_hi}
vdd dd 0 {vds}
xlo glo dd mc200
xhi ghi dd mc200
.endif

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-5 abstol=1e-15
if mode = 1
  let vstart = vsn + 0.3
  let vstop = vsn + 2.0
  dc vgn $&vstart $&vstop 0.002
  let id = -i(vdn)
  let gmid = deriv(id)/id
  wrdata nmos_sweep.dat id gmid
  dc vsp 0.2 2.0 0.002
  let ip = -i(vsp)
  let gmp = deriv(ip)/ip
  wrdata pmos_sweep.dat ip gmp
else
  op
  wrdata mc_samples.dat all
end
.endc
.end
