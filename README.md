# guetrim

guetrim is a trimmed brown-out detector, a hard macro on IHP SG13G2 (sg13_hv devices). It sits on the
always-on rail VAON (3.0 to 3.6 V), watches the 1.2 V core rail VCORE of an application processor and
pulls RST_N low when VCORE falls below 1.080 V. The trip is trimmed on the production tester by a six-bit
M-2M MOS ladder, sized with a physics-based mismatch model; the macro is meant to draw under 1 uA from
VAON. The circuit is xschem leaf cells with hand-written SPICE above them, simulated in ngspice 45; the
trim-search logic is SystemVerilog, co-simulated with the transistors through ngspice's d_cosim (Icarus).

State: first cut of the whole circuit on transistors, every bench in CI, figures at all three corners.
Every transistor row is met on the schematic; the rows whose benches are not built yet (the model, the
logic bench, the flow), and the parts not built yet, stand in signoff/pending. The last whole CI run
ended in SIGNOFF OPEN (see Results): not signed off.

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

Every figure below is from the schematic (no block is drawn yet), from one run: `.ci/run` on a clean
clone of commit c409161, 2026-12-24, with an empty HOME, which ran `make test` (tcltest: 84 cases
passed) and `signoff run signoff/guetrim.toml` whole; CI took 3,499 s and ended in **SIGNOFF OPEN**:
every failure is a row whose bench is not built yet, listed in signoff/pending. The planted fault
ref_startup_open was caught (faults: 1 of 1). Worst is the worst value over the row's corners,
conditions and samples (where every value is the same, it names the first corner); range is least to
greatest. The figures are copied from the run's
spec/table.md (build/signoff/guetrim/spec/, not committed).

| row | figure | limit | worst | where | range | state |
|---|---|---|---|---|---|---|
| main_typical | detect.trip_v | at least 1.065, at most 1.095 | 1.0813 V | tt |  | met on the schematic |
| main_corners | trimsearch.trip_v | at least 1.065, at most 1.095 | 1.0789 V | ff_hot | 1.0789 to 1.08 | met on the schematic |
| trip_trimmed | trim.trip_v | at least 1.065, at most 1.095 | 1.081 V | ff_hot temp=70 vdd=3.6 | 1.0796 to 1.081 | met on the schematic |
| trip_trimmed_mismatch | trim.trip_v | at least 1.065, at most 1.095 | 1.0778 V | tt temp=0 vdd=3.0 sample 7 | 1.0778 to 1.0812 | met on the schematic |
| trip_trimmed_stretch | trim.trip_v | at least 1.072, at most 1.088 | 1.081 V | ff_hot temp=70 vdd=3.6 | 1.0796 to 1.081 | met on the schematic (stretch) |
| trim_range_up | trimrange.up_mv | at least 50 | 75.041 mV | ff_hot | 75.041 to 94.692 | met on the schematic |
| trim_range_down | trimrange.down_mv | at least 50 | 67.953 mV | ff_hot | 67.953 to 87.352 | met on the schematic |
| trim_monotonic | trimrange.min_step_mv | at least 0 | 2.121 mV | ff_hot | 2.121 to 2.711 | met on the schematic |
| ladder_dnl | ladder.dnl_lsb | at most 0.5 | 0.2723 LSB | ss_cold sample 16 | 0.0667 to 0.2723 (60 samples, 3 corners) | met on the schematic |
| hysteresis | detect.hyst_mv | at least 20, at most 40 | 34.744 mV | ff_hot | 28.036 to 34.744 | met on the schematic |
| hysteresis_mismatch | detect.hyst_mv | at least 20, at most 40 | 31.685 mV | tt sample 3 | 28.968 to 31.685 | met on the schematic |
| delay | delay.delay_us | at most 10 | 1.1649 us | ss_cold | 0.8785 to 1.1649 | met on the schematic |
| iq_aon | iq.iaon_ua | at most 1 | 0.48766 uA | tt |  | met on the schematic |
| reset_ramp_10us | powerup_fast.reset_ok | at least 1 | 1  | tt |  | met on the schematic |
| reset_ramp_10ms | powerup_slow.reset_ok | at least 1 | 1 | tt |  | met on the schematic |
| ref_startup | refstart.iref_ratio | at least 0.95, at most 1.05 | 1  | ff_hot |  | met on the schematic |
| ref_loop | refloop.loop_gain | at most 1 | 0.42558  | ss_cold | 0.42438 to 0.42558 | met on the schematic |
| model_agreement | model.trip_err_mv | at most 3 |  |  |  | not built (pending) |
| logic_bench | logic_tb.failures | at most 0 |   |  |  | not built (pending) |
| logic_checks | logic_tb.checks | at least 64 |   |  |  | not built (pending) |
| logic_reset | logic_tb.reset_unknowns | at most 0 |   |  |  | not built (pending) |
| flow_routed | flow.route_violations | at most 0 |   |  |  | not built (pending) |
| flow_slack_slow | flow.slack_slow_ns | at least 0 |  ns |  |  | not built (pending) |
| flow_slack_fast | flow.slack_fast_ns | at least 0 |  ns |  |  | not built (pending) |
| trim_done | trimsearch.done | at least 1 | 1  | tt |  | met on the schematic |
| trim_code_held | trimsearch.code_held | at least 1 | 1  | tt |  | met on the schematic |
| trim_release | trimsearch.release_ok | at least 1 | 1  | tt |  | met on the schematic |
| hysteresis_trimmed | trim.hyst_mv | at least 20, at most 40 | 36.179 mV | tt temp=70 vdd=3.6 sample 3 | 27.252 to 36.179 | met on the schematic |
| vref_zero | vref.vref_zero_ok | at least 1 | 1  | tt |  | met on the schematic |
| vref_late | vref.vref_late_ok | at least 1 | 1  | tt |  | met on the schematic |
| vref_threshold | vrefth.vref_th_v | at least 0.2, at most 0.45 | 0.44959 V | ss_cold | 0.2013 to 0.44959 | met on the schematic |
| core_collapse | collapse.collapse_ok | at least 1 | 1  | tt |  | met on the schematic |
| coreup_ramp_10us | coreup.coreup_fast_ok | at least 1 | 1  | tt |  | met on the schematic |
| coreup_ramp_10ms | coreup.coreup_slow_ok | at least 1 | 1  | tt |  | met on the schematic |

Not met or not built: every row and part in signoff/pending. signoff noted that the operating points
of the ladder and coreup benches converged only through ngspice's transient fallback, so a node may
float or be unsettled there; this has not been looked into yet. Bench times in this run, each run on one
thread with 8 runs sharing the cores, against the review's budget of 3 core-minutes a run at tt (R12):
trimrange about 11.5 minutes a corner (over, listed in signoff/pending as bench_budget), ladder about 2
minutes a sample (60 samples), trimsearch about 2 minutes a corner, coreup 95 s at tt and 16.5 minutes
at ff_hot (doc/failures.md). CI's 3,499 s is over the 30 minutes it aims at.
