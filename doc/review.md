# Review table

The plan's design review (findings R1 to R13) and the cases of a second review (S1 to S3, in
doc/design_review.rst), each with the test or row that covers it and its state. "Met" means the row or
test passed in the run named in the README's table of results; rows not met stand in signoff/pending.

| finding | what | covered by | state |
|---|---|---|---|
| R1 | ref_ok senses the reference through NB: an IU/8 NMOS mirror against a leak | refstart, powerup_fast, powerup_slow, coreup_ramp_10us/10ms | met: these rows at tt, ss_cold and ff_hot; no bench yet holds bod_ref in its zero state on its own |
| R2 | pins in two's complement, T = k xor 32: zero pins give k = 32 | powerup_* (pins at zero), core_collapse | met; the shifters now latch from a first power-up with VCORE dead (doc/failures.md) |
| R3 | vref_ok gates the release | vref_zero, vref_late, vref_threshold | met (vref_threshold 0.2013 to 0.4496 V against 0.2 to 0.45) |
| R4 | the verify step saturates at code 0 with FAIL | trim_sar.sv; the d_cosim smoke deck's stuck cases | built; the logic bench with DET stuck at 0 and 1 is not built yet (pending) |
| R5 | trim_sar reset only by TRIM_RST_N; RST_N held low in trim | trim_code_held, trim_done (trimsearch) | met at tt, ss_cold and ff_hot |
| R6 | DNL budget includes the steering pairs; the sizing script sizes the MSB pair | doc/ladder_size.md, ladder_dnl | met (0.2723 LSB worst over 60 samples) |
| R7 | DUMP held near 0.6 V by a diode-connected NMOS | bod_ladder_ctl; ladder_dnl | met |
| R8 | ladder diode-connected on its input, no replica | bod_ladder_array; ladder, detect | met |
| R9 | IR/128 more in the sink while TRIM_EN is high | bod_ladder_ctl; trimsearch, trim, trip_trimmed_stretch | met |
| R10 | trim range's worst case is res bcs at 0 C | trimrange at the crossing runs | the crossing runs are not made yet (pending) |
| R11 | MSB leg sized at ss_cold from the fitted model | scripts/ladder_size.tcl, doc/ladder_size.md, ladder_dnl | met |
| R12 | slow ramps only inside +-20 mV windows | every bench; CI's time printed by .ci/run | windows built; trimrange uses 0.5 mV/us (its rows are differences of trips, where the lag cancels); the 3 core-minute budget is missed by trimrange (pending: bench_budget) |
| R13 | after DONE: code held on the pins, TRIM_EN low, VCORE to 1.2 V, then the trip window | trimsearch (main_corners, trim_release), trim | met at tt, ss_cold and ff_hot |
| S1 | trim procedure resets the logic after its supply is up | doc/datasheet.md's procedure; trimsearch follows it | fixed in the procedure; the logic's reset test is not built yet (pending: logic_reset) |
| S2 | RST_N must not reset the fuse shadow | doc/datasheet.md; hysteresis_trimmed | fixed in the rules of use; hysteresis_trimmed met (27.3 to 36.2 mV) |
| S3 | ref_ok node started at "running" | MOS capacitor to VAON in bod_out, and aon_ok (the VAON level gate); coreup_ramp_10us/10ms | fixed: the node starts high, and RST_N waits for VAON above 1.5 to 2.0 V; both rows met at tt, ss_cold and ff_hot |
