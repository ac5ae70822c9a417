# Benches

Every row of the specification is judged by `signoff run` on one of the benches below. Each bench is a
plain ngspice deck in benches/ (or, for trim, a Tcl script that writes and runs its own deck), and each
run is one ngspice process on one thread. The whole-circuit benches include spice/guetrim.spice with the
extracted ladder array; the ladder benches simulate the extracted array alone.

## What each bench covers

| bench | configuration | circuit | rows | runs in CI |
|---|---|---|---|---|
| detect | guetrim | whole detector, code 32 | main_typical, hysteresis, hysteresis_mismatch | 3 corners, 10 samples at tt |
| trimsearch | guetrim | whole detector with trim_sar through d_cosim | main_corners, trim_done, trim_code_held, trim_release | 3 corners |
| trim | guetrim | whole detector, the search replayed in the deck (scripts/trim.tcl) | trip_trimmed, trip_trimmed_mismatch, trip_trimmed_stretch, hysteresis_trimmed | 6 points at 3 corners, 4 points for 10 samples at tt |
| trimrange | guetrim | whole detector, all 64 codes, TRIM_EN high | trim_range_up, trim_range_down, trim_monotonic | 3 corners |
| model | guetrim | blocks alone (divider; comparator and output stage with the reference; ladder control and array with the reference), the model in Icarus, and the whole detector at codes 0, 32 and 63 (scripts/model.tcl) | model_agreement | 3 corners |
| ladder | guetrim | bod_ladder_array alone, 64 settled codes (benches/array.sp, scripts/dnl.tcl) | ladder_dnl, ladder_balance | 20 samples at each of 3 corners |
| delay | guetrim | whole detector, 1.2 V to 1.0 V step | delay | 3 corners |
| iq | guetrim | whole detector, released and asserted | iq_aon | tt |
| powerup_fast | guetrim | whole detector, 10 us always-on ramp | reset_ramp_10us | 3 corners |
| powerup_slow | guetrim | whole detector, 10 ms always-on ramp | reset_ramp_10ms | 3 corners |
| refstart | guetrim | bod_ref with the detector's loads on PB and NB | ref_startup | 3 corners |
| refloop | guetrim | bod_ref, loop broken at NB | ref_loop | 3 corners |
| vref | guetrim | whole detector, VREF missing and late | vref_zero, vref_late | 3 corners |
| vrefth | guetrim | whole detector, slow VREF ramps both ways | vref_threshold | 10 samples at tt |
| collapse | guetrim | whole detector, core rail to 0 V and back | core_collapse | 3 corners |
| coreup | guetrim | whole detector, always-on ramps with the core rail valid, trip-floor search | coreup_ramp_10us, coreup_ramp_10ms, coreup_aon_margin | 3 corners |
| refzero | guetrim | whole detector, reference knocked to zero | ref_zero_assert, ref_zero_restart | 3 corners |
| compdc | guetrim | bod_comp alone, DC sweeps | none (its thresholds are printed for the record) | 3 corners |
| array | ladder | bod_ladder_array alone, as ladder | ladder_dnl_extracted | 20 samples at tt |

The locked row ladder_dnl_extracted names no corners, so signoff runs its 20 samples at tt; the same
deck on the same extracted array runs 20 samples at each of tt, ss_cold and ff_hot as guetrim's
ladder_dnl and ladder_balance.

## Run times

From the clean-clone CI run of commit 2b0be2e (2026-12-25, schematic blocks with the extracted ladder
array), by `tclsh scripts/bench_times.tcl build/signoff/guetrim/spec` (and `.../ladder/spec`): each run's
wall time on its one thread, with eight runs side by side. CI took 3,347 s (56 minutes) in all; the
guetrim configuration's 175 runs took 23,957 s of run time, the ladder configuration's 20 runs 1,577 s.

signoff/guetrim.toml:

| bench | corner | runs | median s | longest s |
|---|---|---|---|---|
| collapse | ff_hot | 1 | 69 | 69 |
| collapse | ss_cold | 1 | 77 | 77 |
| collapse | tt | 1 | 82 | 82 |
| coreup | ff_hot | 1 | 171 | 171 |
| coreup | ss_cold | 1 | 194 | 194 |
| coreup | tt | 1 | 188 | 188 |
| delay | ff_hot | 1 | 61 | 61 |
| delay | ss_cold | 1 | 76 | 76 |
| delay | tt | 1 | 71 | 71 |
| detect | ff_hot | 1 | 83 | 83 |
| detect | ss_cold | 1 | 89 | 89 |
| detect | tt | 11 | 77 | 91 |
| iq | tt | 1 | 69 | 69 |
| ladder | ff_hot | 20 | 92.0 | 98 |
| ladder | ss_cold | 20 | 82.5 | 95 |
| ladder | tt | 20 | 99.0 | 126 |
| powerup_fast | ff_hot | 1 | 51 | 51 |
| powerup_fast | ss_cold | 1 | 62 | 62 |
| powerup_fast | tt | 1 | 65 | 65 |
| powerup_slow | ff_hot | 1 | 67 | 67 |
| powerup_slow | ss_cold | 1 | 73 | 73 |
| powerup_slow | tt | 1 | 68 | 68 |
| refloop | ff_hot | 1 | 1 | 1 |
| refloop | ss_cold | 1 | 4 | 4 |
| refloop | tt | 1 | 1 | 1 |
| refstart | ff_hot | 1 | 6 | 6 |
| refstart | ss_cold | 1 | 7 | 7 |
| refstart | tt | 1 | 7 | 7 |
| refzero | ff_hot | 1 | 71 | 71 |
| refzero | ss_cold | 1 | 71 | 71 |
| refzero | tt | 1 | 84 | 84 |
| trim | ff_hot | 6 | 153.5 | 158 |
| trim | ss_cold | 6 | 163.0 | 172 |
| trim | tt | 46 | 176.0 | 202 |
| trimrange | ff_hot | 1 | 1239 | 1239 |
| trimrange | ss_cold | 1 | 1339 | 1339 |
| trimrange | tt | 1 | 1296 | 1296 |
| trimsearch | ff_hot | 1 | 179 | 179 |
| trimsearch | ss_cold | 1 | 221 | 221 |
| trimsearch | tt | 1 | 198 | 198 |
| vref | ff_hot | 1 | 77 | 77 |
| vref | ss_cold | 1 | 98 | 98 |
| vref | tt | 1 | 93 | 93 |
| vrefth | tt | 10 | 96.5 | 102 |

signoff/ladder.toml:

| bench | corner | runs | median s | longest s |
|---|---|---|---|---|
| array | tt | 20 | 78.5 | 91 |

The review's budget of 3 core-minutes a run at tt (R12) is missed by trimrange (1,296 s), coreup (188 s)
and trim (up to 202 s), and CI's 30 minutes (R21) by the sum: 23,957 s of runs on eight cores is 50
minutes at best. Both stand in signoff/pending (bench_budget).
