vrefopen: VREF pin left open after the release

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.include $ROOT/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore})

* VREF's driver, let go at 200 us by a bench switch; vam reads the current into the pin
vdrv drv 0 pwl(0 0 10u 0.6)
vlet let 0 pwl(0 1 200u 1 200.1u 0)
.model letsw sw vt=0.5 vh=0.1 ron=1 roff=1e15
sdrv drv drvs let 0 letsw
vam drvs vref_s 0

* pad left on the open pin: 1 pF of pad and wiring, 100 pA of pad leakage driven into the pin from VAON,
* the sense that works against the sink
cpad vref 0 1p
ileak vaon vref 100p

.control
save v(vref) v(rst_n) v(vaon) i(vam)
tran 0.5u 1.3m 0 1u
let vaon_end = v(vaon)[length(time)-1]
let ileak = 1e-10

* pin current while driven, less the bench's pad leakage
meas tran i_in avg i(vam) from=180u to=199u
meas tran rst_pre min v(rst_n) from=150u to=200u
let vref_pin_na = (i_in + ileak)*1e9
let sink_shift_mv = (i_in + ileak)*10e3*1.8*1e3
echo "vrefopen: pin current while driven $&vref_pin_na nA, RST_N at least $&rst_pre V over the 50 us before the release"

* assertion after the driver is let go
let after = time ge 200u
let low = after and (v(rst_n) lt 0.1*v(vaon))
if rst_pre lt 0.9*vaon_end
  echo "vrefopen: RST_N was not released before the driver was let go; no figure is printed"
else
  echo "vref_pin_na = $&vref_pin_na"
  echo "sink_shift_mv = $&sink_shift_mv"
  if vecmax(low) gt 0
    meas tran t_low when low=0.5 rise=1
    meas tran vref_low find v(vref) at=t_low
    let open_assert_us = (t_low - 200u)*1e6
    let relapse = (time ge t_low) and (v(rst_n) gt 0.1*v(vaon))
    echo "vrefopen: RST_N below 0.1 VAON $&open_assert_us us after the driver was let go, VREF $&vref_low V"
    if vecmax(relapse) eq 0
      echo "open_assert_us = $&open_assert_us"
    else
      echo "vrefopen: RST_N rose again after asserting; open_assert_us is not printed"
    end
  else
    meas tran vref_end find v(vref) at=1.3m
    echo "vrefopen: RST_N never fell below 0.1 VAON after the driver was let go (VREF $&vref_end V at the end)"
  end
end
.endc
.end
