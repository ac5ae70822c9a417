# guetrim

guetrim is a trimmed brown-out detector, a hard macro on IHP SG13G2 (sg13_hv devices). It sits on the
always-on rail VAON (3.0 to 3.6 V), watches the 1.2 V core rail VCORE of an application processor and
pulls RST_N low when VCORE falls below 1.080 V. The trip is trimmed on the production tester by a six-bit
M-2M MOS ladder, sized with a physics-based mismatch model; the macro is meant to draw under 1 uA from
VAON. The circuit is xschem leaf cells with hand-written SPICE above them, simulated in ngspice 45; the
trim-search logic is SystemVerilog, co-simulated with the transistors through ngspice's d_cosim (Icarus).

State: first cut of the whole circuit on transistors at the typical corner, every bench in CI, figures at
all three corners. Rows not met, and parts not built yet, stand in signoff/pending.

## Block diagram

```
 VCORE ──[bod_div: rhigh Rt]──┬──[Rb]── VSS            VREF (0.6 V, 10 kohm) ──┬────────────┐
                              TAP ────────────────────────────────── INP    INN            │
   bod_ladder_array OUT ──────┤  (k/64 IR in)                       [bod_comp]──COMP──┐     │
   bod_ladder_ctl   SNK ──────┘  (IR/2 out, +IR/128 in trim)          ▲ HYST          ▼     ▼
 T5..T0 (VCORE levels, k = T xor 32) → bod_ladder_ctl → D/DB → array           [bod_out]──▶ RST_N (VAON)
 bod_ref → PB, NB (IU = 50 nA gate lines to ctl, comp, out)    TRIM_EN ─────────▶  └─────▶ DET (VCORE)
 trim_sar (SystemVerilog, VCORE): CLK, TRIM_RST_N, TRIM_EN, DET ─▶ CODE[5:0], DONE, FAIL
```

Falling trip: VCORE = VREF (Rt + Rb)/Rb - IR (k/64 - 1/2) Rt, 1.080 V at k = 32 (Rt/Rb = 0.8,
Rt = 1.5 Mohm, IR = 100 nA): higher code, lower trip, about 2.3 mV a code.

| cell | file | what it is |
|---|---|---|
| bod_ref | xschem/bod_ref.sch | beta multiplier in weak inversion on rppd, cascoded, MIM-coupled start-up |
| bod_div | xschem/bod_div.sch | rhigh divider, 8 + 10 units of 187.5 kohm |
| bod_ladder_ctl | xschem/bod_ladder_ctl.sch | pin level shifters, IR source, IR/2 (+IR/128) sink, DUMP clamp |
| bod_ladder_array | xschem/bod_ladder_array.sch | the M-2M NMOS ladder and its PMOS steering pairs |
| bod_comp | xschem/bod_comp.sch | three-stage comparator with switched-current hysteresis |
| bod_out | xschem/bod_out.sch | ref_ok, vref_ok, aon_ok (VAON level), RST_N, HYST, DET, TRIM_EN's shifter |
| guetrim | spice/guetrim.spice | the top level |
| trim_sar | rtl/trim_sar.sv | the successive-approximation trim search (d_cosim wrapper rtl/trim_sar_cosim.sv) |

The ladder's sizes come from scripts/ladder_size.tcl (`make size`), which fits the physics-based mismatch
model to Monte Carlo runs of one sg13_hv NMOS; its generated report is doc/ladder_size.md. The method is
Klimach, Schneider and Galup-Montoro, "An M-2M Digital-to-Analog Converter Design Methodology Based on a
Physical Mismatch Model", sections IV and V.

## Using it

Set-up commands, from the project's root:

    make sim     # the detector at tt: falling trip and hysteresis at code 32
    make test    # everything CI runs before signoff: netlists, logic checks, the d_cosim smoke deck, tcltest

CI (.ci/run) builds everything from source, runs `make test`, then `signoff run` whole on each
configuration in signoff/, prints signoff/pending and its own run time.

The project needs `signoff`, the machine's sign-off command (`signoff help`); it judges every row of
the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending); it is not a sign-off.

Other tools: xschem, ngspice 45 (with its Icarus bridge for d_cosim), Icarus Verilog, Verilator, Yosys,
tclsh with tcltest, and the IHP SG13G2 kit under $PDK_ROOT.

Documents: doc/datasheet.md (pins, trim procedure, rules of use; draft), doc/review.md (the review
findings and what covers each), doc/design_review.rst (cases of a second review), doc/failures.md (each
design failure met, its cause and fix), doc/ladder_size.md (generated sizing report).

## Results

RESULTS_TABLE
