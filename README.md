# guetrim

guetrim is a trimmed brown-out detector, a hard macro on IHP SG13G2 (sg13_hv devices). It sits on the
always-on rail VAON (3.0 to 3.6 V), watches the 1.2 V core rail VCORE of an application processor and
pulls RST_N low when VCORE falls below 1.080 V. The trip is trimmed on the production tester by a six-bit
M-2M MOS ladder, sized with a physics-based mismatch model, and the macro draws under 1 uA from VAON. The
circuit is xschem leaf cells with SPICE above them, simulated in ngspice 45. The trim logic is
SystemVerilog on the core rail, co-simulated with the transistors through ngspice's d_cosim (Icarus) and
taken through the stock OpenROAD flow. A real-number model of the detector, with its parameters from
block runs at each corner, runs the logic's self-checking bench. The ladder's core, bod_ladder_array, is
drawn in Magic as a common-centroid array, and every whole-circuit bench simulates its extracted netlist.

Every part of the specification is built except the always-on power-on reset (bod_por, its output
POR_N and its rows), which comes next. Until it is built, RST_N can be released with VAON as low as
2.11 V (ff_hot) when VCORE comes up first (datasheet, Normal operation). What is not built or not met
stands in signoff/pending, which CI prints, and the macro is signed off only by a CI run that ends in
SIGNOFF PASS on every configuration.
The Results section gives the last whole CI run.

## Block diagram

```
 VCORE ──[bod_div: rhigh Rt]──┬──[Rb]── VSS            VREF (0.6 V, 10 kohm) ──┬────────────┐
                              TAP ────────────────────────────────── INP    INN            │
   bod_ladder_array OUT ──────┤  (k/64 IR in)                       [bod_comp]──COMP──┐     │
   bod_ladder_ctl   SNK ──────┘  (IR/2 out, +IR/128 in trim)          ▲ HYST          ▼     ▼
 T5..T0 (VCORE levels, k = T xor 32) → bod_ladder_ctl → D/DB → array           [bod_out]──▶ RST_N (VAON)
 bod_ref → PB, NB (IU = 50 nA gate lines to ctl, comp, out)    TRIM_EN ─────────▶  └─────▶ DET (VCORE)

 trim_top (SystemVerilog, VCORE):  CLK, TRIM_RST_N, TRIM_EN, DET ─▶ trim_sar ─▶ CODE[5:0], DONE, FAIL
                                   CODE_PIN[5:0] (fuse shadow) ─▶ T = TRIM_EN ? CODE : CODE_PIN ─▶ T5..T0
```

The falling trip is VCORE = VREF (Rt + Rb)/Rb - IR (k/64 - 1/2) Rt, 1.080 V at k = 32 (Rt/Rb = 0.8,
Rt = 1.5 Mohm, IR = 100 nA). A higher code gives a lower trip; the datasheet gives the step.

| cell | file | what it is |
|---|---|---|
| bod_ref | xschem/bod_ref.sch | beta multiplier in weak inversion on rppd, cascoded; a MIM kick at power-up and a PMOS chain gated by NC that restarts a dead loop with VAON steady |
| bod_div | xschem/bod_div.sch | rhigh divider, 8 + 10 units of 187.5 kohm |
| bod_ladder_ctl | xschem/bod_ladder_ctl.sch | pin level shifters, IR source, IR/2 (+IR/128) sink, DUMP clamp |
| bod_ladder_array | xschem/bod_ladder_array.sch, layout/bod_ladder_array.tcl | the M-2M NMOS ladder and its PMOS steering pairs, drawn as a common-centroid array of 15,066 um² |
| bod_comp | xschem/bod_comp.sch | two-stage comparator; while reset is asserted, an unequal cross-coupled pair at its load drains and a sink of 0.7 IU/4 out of the tap raise the release threshold |
| bod_out | xschem/bod_out.sch | ref_ok, vref_ok with a sink of about IU/50 that pulls an open VREF pin low, aon_ok (VAON level), RST_N, HYST, DET, TRIM_EN's shifter |
| guetrim | spice/guetrim.spice | the top level |
| trim_sar | rtl/trim_sar.sv | the successive-approximation trim search with a two-sided verify, reset by TRIM_RST_N alone |
| trim_top | rtl/trim_top.sv | trim_sar and the pin mux (d_cosim wrapper rtl/trim_top_cosim.sv) |
| guetrim_rnm | model/guetrim_rnm.sv | the real-number model: trip from the divider, the 64 ladder currents, the sink and the offset; hysteresis; delay |

bod_comp, bod_ladder_ctl and bod_ladder_array are regular enough to be typed out by scripts
(scripts/*_sch.tcl), so their schematics are generated files, committed with the scripts. The layout of
bod_ladder_array is one Magic Tcl script, checked by its own configuration signoff/ladder.toml (DRC, LVS
against the schematic, the extracted DNL row). doc/bod_ladder_array.png shows it.

The ladder's sizes come from scripts/ladder_size.tcl, which fits the physics-based mismatch model to
Monte Carlo runs of one sg13_hv NMOS. Its generated report is doc/ladder_size.md. The method is Klimach,
Schneider and Galup-Montoro, "An M-2M Digital-to-Analog Converter Design Methodology Based on a Physical
Mismatch Model", sections IV and V.

The logic's top, trim_top, goes from RTL to detailed routing through the kit's stock OpenROAD flow (ORFS,
platform ihp-sg13g2) by scripts/flow.tcl, with its configuration and constraints in flow/. The script
times the routed design at the slow and fast Liberty corners, one at a time with a 5% derate. The flow's
own `make lvs` is not run, because it fails as installed.

## Using it

Run every target from the project's root:

| target | what it does |
|---|---|
| `make` | netlists, the logic's Icarus build and the drawn array |
| `make sim` | the detector at tt: its static falling trip and hysteresis at code 32, from a fresh clone |
| `make test` | everything CI runs before signoff: the generated schematics typed out again and compared, netlists, lint and synthesis read-in of the logic, the d_cosim smoke deck, the tcltest cases of every measurement the project writes, the kit rules on the drawn array |
| `make logic-tb` | the logic's self-checking bench and reset test in Icarus, into build/logic_tb/ |
| `make flow` | the logic through the stock OpenROAD flow, into build/flow/ |
| `make model-table` | the model's trip at all 64 codes against the transistors' at tt, into doc/model_table.md (outside CI, some 30 minutes) |
| `make crossings` | each block's shortest bench at the crossing corners, into build/crossings/ (outside CI, doc/crossings.md) |
| `make datasheet` | the datasheet's plots and characteristics table from the last `signoff run` (needs matplotlib) |
| `make schematics` | types out the generated schematics again |
| `make size` | the ladder sizing run, into doc/ladder_size.md |
| `make layout`, `make png`, `make kit-rules` | the drawn array, its picture, and the kit rules LU.b and wide-metal spacing measured on it |

While you work on one bench, run it at one corner, for example
`signoff sim signoff/guetrim.toml detect --corner tt`.

CI (.ci/run) installs what it needs, builds everything from source, runs `make test` and `make sim`,
then `signoff run` whole on each configuration in signoff/ (guetrim.toml, the whole detector; ladder.toml, the drawn ladder
core alone), and prints signoff/pending and its own run time.

The project needs `signoff`, the machine's sign-off command (`signoff help`). It judges every row of the
specification, and DRC and LVS of the drawn core. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), and
it is not a sign-off.

Other tools: xschem, ngspice 45 (with its Icarus bridge for d_cosim), Icarus Verilog, Verilator, Yosys,
Magic, netgen, KLayout (and its Python, for the layout plot), OpenROAD with its flow scripts under
$FLOW_HOME, tclsh with tcltest, and the IHP SG13G2 kit under $PDK_ROOT. The datasheet's plots need
Python's matplotlib, which CI does not use.

Documents: doc/datasheet.md (the macro's user guide: pins, operation, trim procedure, characteristics),
doc/circuit.md (how each block works), doc/design_review.rst (the project's one review table),
doc/failures.md (each design failure met, its cause and fix), doc/benches.md (what each bench does and
its run times), doc/crossings.md (the crossing corners), doc/ladder_size.md (generated sizing report),
doc/model_table.md (generated, the model against the transistors at 64 codes).

## Results

From the clean-clone CI run of commit 34bc8ce on 2026-12-25 (`.ci/run` with an empty HOME, 2,653 s):

- guetrim: SIGNOFF OPEN. 40 of the 46 judged rows are met, and both stretch rows (spec check
  2,015 s). The 6 open rows are the always-on power-on reset's, which is not built yet and stands in
  signoff/pending. The planted faults are caught (511 s): ref_startup_open (bod_ref's start-up
  branch left unconnected) by ref_startup, top_bit2_swap (D2 and DB2 swapped between the ladder's
  control and array in the top level) by model_agreement, and logic_verify_wrap (the verify step
  wrapping from k = 0 to 63) by logic_bench.
- ladder: SIGNOFF PASS (DRC, LVS, extraction, the extracted DNL row); its planted fault ladder_swap
  (two columns of the array wired to the wrong bits in the layout) is caught by LVS.
- make test: tcltest 259 passed, 0 failed, no listed misses; make sim: trip 1.07975 V, hysteresis
  29 mV at tt.
- Not signed off: the power-on reset is not built, and CI took 44 minutes against its 30 (bench_budget
  in signoff/pending).

Each figure is the worst over the row's corners (tt, ss_cold, ff_hot, and the temperature and supply
points where a row has them) and its fixed-seed mismatch samples, and "where" names the run that gave
it. The whole-circuit rows simulate the blocks' schematics with the extracted ladder array in place,
the ladder rows the extracted array alone, vref_threshold bod_out with bod_ref, and decision_time
bod_comp with bod_ref and bod_div. Trips and hysteresis are static, from DC sweeps started from settled
states. model_agreement compares the model with the whole circuit, and the logic and flow rows come from
Icarus and OpenROAD.

| row | limit | worst | where | state | source |
|---|---|---|---|---|---|
| main_typical | at least 1.065, at most 1.095 V | 1.0797 | tt | met | schematic blocks, extracted array |
| main_corners | at least 1.065, at most 1.095 V | 1.0767 | ss_cold | met | schematic blocks, extracted array |
| trip_trimmed | at least 1.065, at most 1.095 V | 1.0795 | ss_cold temp=0 vdd=3.6 | met | schematic blocks, extracted array |
| trip_trimmed_mismatch | at least 1.065, at most 1.095 V | 1.0822 | tt temp=70 vdd=3.0 sample 9 | met | schematic blocks, extracted array |
| trip_trimmed_stretch | at least 1.072, at most 1.088 V | 1.0795 | ss_cold temp=0 vdd=3.6 | met (stretch) | schematic blocks, extracted array |
| trim_range_up | at least 50 mV | 70.435 | ff_hot | met | schematic blocks, extracted array |
| trim_range_down | at least 50 mV | 68.228 | ff_hot | met | schematic blocks, extracted array |
| trim_monotonic | at least 0 mV | 2.138 | ff_hot | met | schematic blocks, extracted array |
| ladder_dnl | at most 0.5 LSB | 0.3488 | ss_cold sample 1 | met | extracted array alone |
| hysteresis | at least 20, at most 40 mV | 29 | tt | met | schematic blocks, extracted array |
| hysteresis_mismatch | at least 20, at most 40 mV | 26.9 | tt sample 4 | met | schematic blocks, extracted array |
| delay | at most 10 us | 2.969 | ss_cold | met | schematic blocks, extracted array |
| iq_aon | at most 1 uA | 0.48881 | tt | met | schematic blocks, extracted array |
| reset_ramp_10us | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| reset_ramp_10ms | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| ref_startup | at least 0.95, at most 1.05 | 1 | ff_hot | met | bod_ref schematic with its loads |
| ref_loop | at most 1 | 0.42558 | ss_cold | met | bod_ref schematic with its loads |
| model_agreement | at most 3 mV | 0.03 | ss_cold | met | model against schematic blocks, extracted array |
| logic_bench | at most 0 | 0 | tt | met | logic and model in Icarus |
| logic_checks | at least 64 | 650 | tt | met | logic and model in Icarus |
| logic_reset | at most 0 | 0 | tt | met | logic and model in Icarus |
| flow_routed | at most 0 | 0 | tt | met | routed logic, OpenROAD |
| flow_slack_slow | at least 0 ns | 0.4132 | tt | met | routed logic, OpenROAD |
| flow_slack_fast | at least 0 ns | 0.113 | tt | met | routed logic, OpenROAD |
| por_typical | at least 2.55, at most 2.85 V | | | pending: not built | none yet |
| por_corners | at least 2.55, at most 2.85 V | | | pending: not built | none yet |
| por_mismatch | at least 2.55, at most 2.85 V | | | pending: not built | none yet |
| por_release | at most 2.92 V | | | pending: not built | none yet |
| por_ramp_10us | at least 1 | | | pending: not built | none yet |
| por_ramp_10ms | at least 1 | | | pending: not built | none yet |
| trim_done | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| trim_code_held | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| trim_release | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| hysteresis_trimmed | at least 20, at most 40 mV | 25.4 | tt temp=0 vdd=3.0 sample 4 | met | schematic blocks, extracted array |
| ladder_balance | at most 0.1 % | 0.0023 | ss_cold sample 3 | met | extracted array alone |
| vref_zero | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| vref_late | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| vref_threshold | at least 0.2, at most 0.45 V | 0.40912 | ss_cold sample 4 | met | bod_out with bod_ref, schematic |
| vref_open | at most 1000 us | 567.08 | ss_cold | met | schematic blocks, extracted array |
| vref_sink_shift | at most 0.05 mV | 0.023915 | ff_hot | met | schematic blocks, extracted array |
| ref_zero_assert | at most 10 us | 6.1806 | ss_cold | met | schematic blocks, extracted array |
| ref_zero_restart | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| core_collapse | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| coreup_ramp_10us | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| coreup_ramp_10ms | at least 1 | 1 | tt | met | schematic blocks, extracted array |
| coreup_aon_margin | at least 0 V | 0.08398 | ff_hot | met | schematic blocks, extracted array |
| decision_time | at most 31.5 us | 24.919 | ss_cold | met | bod_comp with bod_ref and bod_div, schematic |
| iq_aon_corners | at most 1 uA | 0.69543 | ff_hot | met (stretch) | schematic blocks, extracted array |
| ladder_dnl_extracted | at most 0.5 LSB | 0.3356 | tt sample 1 | met | extracted array alone |

The crossing corners (outside CI) are in doc/crossings.md, each bench's run time in doc/benches.md.
