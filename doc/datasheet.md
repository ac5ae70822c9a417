# guetrim datasheet (draft)

guetrim is a trimmed brown-out detector hard macro on IHP SG13G2. It runs from the always-on rail VAON
(3.0 to 3.6 V), watches the core rail VCORE (1.2 V) and pulls RST_N low when VCORE falls below 1.080 V.
The trip is set on the production tester with a six-bit code; the macro draws under 1 uA from VAON.
This draft gives the pins, the trim procedure and the rules of use. Its figures are in the README's table
of results, each with the run that made it; curves follow with the model (not built yet).

## Pins

| pin | rail | direction | function |
|---|---|---|---|
| VAON | - | supply | always-on rail, 3.0 to 3.6 V |
| VCORE | - | input | the watched core rail, 1.2 V; also supplies the pin inputs and DET |
| VSS | - | ground | |
| VREF | - | input | 0.6 V threshold from outside, through 10 kohm or less; reset is held while it is below about 0.2 to 0.45 V |
| T5..T0 | VCORE | input | trim code in the pins' format T = k xor 100000b (two's complement offset from mid-scale); pins at zero give k = 32 |
| TRIM_EN | VCORE | input | trim mode: holds RST_N low, turns the hysteresis off, adds half an LSB to the sink |
| RST_N | VAON | output | low = reset asserted; drives 1 pF |
| DET | VCORE | output | the detector's decision at VCORE levels (high = VCORE above the trip), for the trim logic |

Logic block trim_top (rtl/trim_top.sv, on VCORE), the search trim_sar and the pin mux:

| port | direction | function |
|---|---|---|
| CLK | input | 1 MHz |
| TRIM_RST_N | input | the logic's only reset, active low |
| TRIM_EN | input | trim mode; while it is high T shows the search's CODE |
| DET | input | from the detector |
| CODE_PIN[5:0] | input | the fuse shadow's code (format T), shown on T while TRIM_EN is low |
| T[5:0] | output | to the macro's T5..T0 |
| CODE[5:0] | output | the kept code (format T), held until TRIM_RST_N |
| DONE, FAIL | output | search ended; no code trips at or above 1.080 V |

## Function

Falling trip: VCORE = VREF (Rt + Rb)/Rb - IR (k/64 - 1/2) Rt, 1.080 V at k = 32 with Rt/Rb = 0.8.
Higher code, lower trip; one LSB is about 2.3 mV at the rail by the equation and 2.56 mV on average at
tt (trimrange: 82.073 mV up and 79.52 mV down at tt,
70.432 and 68.228 mV at ff_hot; the same CI run). The release
threshold is about 30 mV above the falling trip (hysteresis acts only while reset is asserted).
RST_N is released only when VCORE is above the trip, the reference has started, VREF is present and VAON
is above the level at which the trip holds: on a slow ramp RST_N releases at VAON = 2.48 V at tt, 2.78 V
at ss_cold and 2.11 V at ff_hot (coreup, clean-clone CI run of commit 2b0be2e, schematic blocks with the
extracted array).

## Trim procedure

1. Hold TRIM_RST_N and TRIM_EN low.
2. Force VCORE to 1.080 V and let it settle with CLK running (the logic is powered before it is reset).
3. Release TRIM_RST_N (high).
4. Raise TRIM_EN. The logic searches six bits, most significant first, then verifies the kept code.
5. Wait for DONE; read CODE and FAIL. FAIL high means no code trips at or above 1.080 V (CODE = k 0).
6. Program the fuses with CODE (CODE_PIN = CODE).
7. Lower TRIM_EN; raise VCORE to 1.2 V.

## Rules of use

- RST_N must not reset the fuse shadow that drives T5..T0: the pins keep the trimmed code through a
  brown-out. They may read zero (code 32) only while VCORE itself is down; the detector then releases at
  the code-32 threshold, at most about 1.13 V.
- TRIM_RST_N is trim_sar's only reset; RST_N never resets it.
- VREF must reach its level within the time the system allows for reset release: RST_N stays low while VREF
  is missing.
