iq: always-on current, released and asserted

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u 0.6)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore} 250u {vcore} 250.2u 1.0)
.control
save v(rst_n) v(vaon) i(vaon_s)
tran 0.5u 450u 0 0.5u
meas tran vaon_rel avg v(vaon) from=150u to=250u
meas tran rmin_rel min v(rst_n) from=150u to=250u
meas tran vaon_ast avg v(vaon) from=350u to=450u
meas tran rmax_ast max v(rst_n) from=350u to=450u
meas tran i_rel avg i(vaon_s) from=150u to=250u
meas tran i_ast avg i(vaon_s) from=350u to=450u
let iaon_rel_ua = -i_rel*1e6
let iaon_ast_ua = -i_ast*1e6
echo "iaon_rel_ua = $&iaon_rel_ua"
echo "iaon_ast_ua = $&iaon_ast_ua"
let st_ok = (rmin_rel ge 0.9*vaon_rel) and (rmax_ast le 0.1*vaon_ast)
if st_ok = 0
  echo "iq: a window is not in its state (released min RST_N $&rmin_rel V, asserted max RST_N $&rmax_ast V); no iaon_ua"
else
  let iaon_ua = iaon_rel_ua
  if iaon_ast_ua gt iaon_rel_ua
    let iaon_ua = iaon_ast_ua
  end
  echo "iaon_ua = $&iaon_ua"
end
.endc
.end
