* array: the M-2M array alone at 64 codes

.param ir=100n
xarr LIN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 OUT DUMP VAON 0 bod_ladder_array

* supplies and the tap, ramped from rest in 20 us
vaon VAON 0 pwl(0 0 20u {vdd})
iin VAON LIN pwl(0 0 20u {ir})
vout OUT 0 pwl(0 0 20u 0.6)

* DUMP clamp, as in bod_ladder_ctl
vdump DUMP DUMPM 0
xmdump DUMPM DUMPM 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* switch drivers: a binary counter from code 0 to 63 after tset, one code every th; bit b steers its
* leg to OUT (D high, DB low), VAON levels through 10 kohm with 100 ns edges
.param th=500u tr=100n tset=1m
vd5 d5s 0 pulse(0 {vdd} {tset+32*th} {tr} {tr} {32*th-tr} {64*th})
vd4 d4s 0 pulse(0 {vdd} {tset+16*th} {tr} {tr} {16*th-tr} {32*th})
vd3 d3s 0 pulse(0 {vdd} {tset+8*th} {tr} {tr} {8*th-tr} {16*th})
vd2 d2s 0 pulse(0 {vdd} {tset+4*th} {tr} {tr} {4*th-tr} {8*th})
vd1 d1s 0 pulse(0 {vdd} {tset+2*th} {tr} {tr} {2*th-tr} {4*th})
vd0 d0s 0 pulse(0 {vdd} {tset+th} {tr} {tr} {th-tr} {2*th})
vb5 b5s 0 pulse({vdd} 0 {tset+32*th} {tr} {tr} {32*th-tr} {64*th})
vb4 b4s 0 pulse({vdd} 0 {tset+16*th} {tr} {tr} {16*th-tr} {32*th})
vb3 b3s 0 pulse({vdd} 0 {tset+8*th} {tr} {tr} {8*th-tr} {16*th})
vb2 b2s 0 pulse({vdd} 0 {tset+4*th} {tr} {tr} {4*th-tr} {8*th})
vb1 b1s 0 pulse({vdd} 0 {tset+2*th} {tr} {tr} {2*th-tr} {4*th})
vb0 b0s 0 pulse({vdd} 0 {tset+th} {tr} {tr} {th-tr} {2*th})
rd5 d5s D5 10k
rd4 d4s D4 10k
rd3 d3s D3 10k
rd2 d2s D2 10k
rd1 d1s D1 10k
rd0 d0s D0 10k
rb5 b5s DB5 10k
rb4 b4s DB4 10k
rb3 b3s DB3 10k
rb2 b2s DB2 10k
rb1 b1s DB1 10k
rb0 b0s DB0 10k
virf irf 0 {ir}
.csparam thc = {th}
.csparam tsetc = {tset}

* The array's operating point does not converge at ss_cold (gmin and source stepping fail on its
* 22-device stacks in weak inversion), so the bench starts from rest and each code is solved as the
* end of a transient. Steps are kept to 5 us: with 25 us or more, some mismatch samples at tt stopped
* while LIN charged through 0.3 to 0.4 V, and with 10 us three of twenty at ss_cold (doc/failures.md).
* The gate line settles with a time constant near 10 us, so a code's 500 us leave it settled far below
* 1e-6.
.control
save i(vout) i(vdump) v(LIN) v(irf)
tran 5u 33m 0 5u
echo "code iout_a idump_a vlin_v iin_a" > ladder_iout.txt
let code = 0
while code < 64
  let tr = tsetc + (code + 1)*thc - 1u
  meas tran io find i(vout) at=$&tr
  meas tran id find i(vdump) at=$&tr
  meas tran vl find v(LIN) at=$&tr
  meas tran ii find v(irf) at=$&tr
  echo "$&code $&io $&id $&vl $&ii" >> ladder_iout.txt
  let code = code + 1
end
.endc
.end
