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
| ladder | guetrim | bod_ladder_array alone, 64 settled codes (benches/array.sp, scripts/dnl.tcl) | ladder_dnl, ladder_balance | 20 samples at each of 3 corners |
| delay | guetrim | whole detector, 1.2 V to 1.0 V step | delay | 3 corners |
| iq | guetrim | whole detector, released and asserted | iq_aon | tt |
| powerup_fast | guetrim | whole detector, 10 us always-on ramp | reset_ramp_10us | 3 corners |
| powerup_slow | guetrim | whole detector, 10 ms always-on ramp | reset_ramp_10ms | 3 corners |
| refstart | guetrim | bod_ref with the detector's loads on PB and NB | ref_startup | 3 corners |
| refloop | guetrim | bod_ref, loop broken at NB | ref_loop | 3 corners |
| vref | guetrim | whole detector, VREF missing and late | vref_zero, vref_late | 3 corners |
| vrefth | guetrim | whole detector, slow VREF ramps both ways | vref_threshold | 3 corners, 10 samples at tt |
| collapse | guetrim | whole detector, core rail to 0 V and back | core_collapse | 3 corners |
| coreup | guetrim | whole detector, always-on ramps with the core rail valid, trip-floor search | coreup_ramp_10us, coreup_ramp_10ms, coreup_aon_margin | 3 corners |
| refzero | guetrim | whole detector, reference knocked to zero | ref_zero_assert, ref_zero_restart | 3 corners |
| compdc | guetrim | bod_comp alone, DC sweeps | none (its thresholds are printed for the record) | 3 corners |
| array | ladder | bod_ladder_array alone, as ladder | ladder_dnl_extracted | 3 corners, 20 samples at tt |

## Run times

@TIMES@
