# guetrim

guetrim is a trimmed brown-out detector, a hard macro on IHP SG13G2 (sg13_hv devices). It sits on the
always-on rail VAON (3.0 to 3.6 V), watches the 1.2 V core rail VCORE of an application processor and
pulls RST_N low when VCORE falls below 1.080 V. The trip is trimmed on the production tester by a six-bit
M-2M MOS ladder, sized with a physics-based mismatch model; the macro draws under 1 uA from VAON. The
circuit is xschem leaf cells with SPICE above them, simulated in ngspice 45; the trim-search logic is
SystemVerilog, co-simulated with the transistors through ngspice's d_cosim (Icarus). The ladder's core,
bod_ladder_array, is drawn in Magic as a common-centroid array, and every whole-circuit bench simulates
its extracted netlist.

State: the whole circuit on transistors, with the ladder core drawn and extracted; every transistor row
is met at tt, ss_cold and ff_hot and over mismatch, and the crossing corners are run (doc/crossings.md).
The rows whose benches are not built yet (the model, the logic bench, the flow), the parts not built yet
and CI's time stand in signoff/pending. The last whole CI run ended in SIGNOFF OPEN (see Results): not
signed off.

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
| bod_ref | xschem/bod_ref.sch | beta multiplier in weak inversion on rppd, cascoded; a MIM kick at power-up and a PMOS chain gated by NC that restarts a dead loop with VAON steady |
| bod_div | xschem/bod_div.sch | rhigh divider, 8 + 10 units of 187.5 kohm |
| bod_ladder_ctl | xschem/bod_ladder_ctl.sch | pin level shifters, IR source, IR/2 (+IR/128) sink, DUMP clamp |
| bod_ladder_array | xschem/bod_ladder_array.sch, layout/bod_ladder_array.tcl | the M-2M NMOS ladder and its PMOS steering pairs; drawn as a common-centroid array, 15,066 um² |
| bod_comp | xschem/bod_comp.sch | two-stage comparator; hysteresis from an unequal cross-coupled pair switched in at its drains while reset is asserted |
| bod_out | xschem/bod_out.sch | ref_ok, vref_ok, aon_ok (VAON level), RST_N, HYST, DET, TRIM_EN's shifter |
| guetrim | spice/guetrim.spice | the top level |
| trim_sar | rtl/trim_sar.sv | the successive-approximation trim search (d_cosim wrapper rtl/trim_sar_cosim.sv) |

bod_comp, bod_ladder_ctl and bod_ladder_array are regular enough to be written by scripts
(scripts/*_sch.tcl, `make schematics`); their schematics are generated files, committed with the
scripts. The layout of bod_ladder_array is one Magic Tcl script (`make layout`), checked by its own
configuration signoff/ladder.toml (DRC, LVS against the schematic, the extracted DNL row); doc/
bod_ladder_array.png shows it (`make png`).

The ladder's sizes come from scripts/ladder_size.tcl (`make size`), which fits the physics-based mismatch
model to Monte Carlo runs of one sg13_hv NMOS; its generated report is doc/ladder_size.md. The method is
Klimach, Schneider and Galup-Montoro, "An M-2M Digital-to-Analog Converter Design Methodology Based on a
Physical Mismatch Model", sections IV and V.

## Using it

From the project's root:

    make sim        # the detector at tt: falling trip and hysteresis at code 32
    make test       # everything CI runs before signoff: netlists, layout, logic checks, the d_cosim smoke deck, tcltest
    make crossings  # each block's shortest bench at the crossing corners (outside CI; doc/crossings.md)

While you work on one bench, run it at one corner, for example
`signoff sim signoff/guetrim.toml detect --corner tt`.

CI (.ci/run) builds everything from source, runs `make test`, then `signoff run` whole on each
configuration in signoff/ (guetrim.toml, the whole detector; ladder.toml, the drawn ladder core alone),
prints signoff/pending and its own run time.

The project needs `signoff`, the machine's sign-off command (`signoff help`); it judges every row of
the specification, and DRC and LVS of the drawn core. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending); it
is not a sign-off.

Other tools: xschem, ngspice 45 (with its Icarus bridge for d_cosim), Icarus Verilog, Verilator, Yosys,
Magic, netgen, KLayout (and its Python, for the layout plot), tclsh with tcltest, and the IHP SG13G2
kit under $PDK_ROOT.

Documents: doc/datasheet.md (pins, trim procedure, rules of use; draft), doc/design_review.rst (the
project's one review table: each finding, its fix and what covers it), doc/failures.md (each design
failure met, its cause and fix), doc/benches.md (what each bench covers and its run times),
doc/crossings.md (the crossing corners' results), doc/ladder_size.md (generated sizing report).

## Results

@RESULTS@
