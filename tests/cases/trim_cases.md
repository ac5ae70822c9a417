# Logs for tests/trim.test

Each trim_*.log is a test input in the form of ngspice's log of the deck that scripts/trim.tcl
writes: the lines the script reads (analysis temperatures, settling checks, trials, the search's end,
the measure lines, trip_v, error lines) and a few measure prints it must skip. The texts were taken
from runs of that deck at the tt corner's header, then cut down to those lines; they are kept as fixed
text and are not regenerated. In those runs the top level was a behavioural stand-in of
spice/guetrim.spice (B-sources: trip(k) = 1.0923 V - (k - 32) x 2.344 mV, less half an LSB while
TRIM_EN is high) with a resistive tap (1.5 and 1.875 Mohm) for the settling check, so the logs have a
known answer; the stand-in is a test input, not the IP, and is not kept.

| file | run | expected |
|---|---|---|
| trim_ok_70C_3v6.log | the script as it is, SIGNOFF_TEMP = 70, SIGNOFF_VDD = 3.6 | code 36 (7 trials, one verify), trip_v 1.082829, release_ok 1 |
| trim_stuck1_0C_3v0.log | stand-in with DET tied to VCORE (stuck at 1), 0 C, 3.0 V | code 0, fail 1: no wrap; trip_v 1.16042 |
| trim_swapped_sign.log | the script with its control section's decision swapped (DET = 0 clears) | refused by the replay: trial 2 tests 16, the search wants 48 |
| trim_temp_not_applied.log | the script with `option temp` before `reset` (the reset restores the deck's .temp) | refused: measurement at 27 C, not 70 C |
| trim_meas_failed.log | stand-in with RST_N held low | refused: the trip measure failed |
| trim_unsettled.log | stand-in with 300 pF on its tap (250 us), 27 C, 3.3 V | refused: the tap drifted 23.5 and 25.1 mV in the 100 us before the search and the window |
| trim_truncated.log | trim_ok cut after the third trial, its last line cut short | refused: garbled trial line |
| trim_garbled.log | trim_ok with one VAON figure garbled ("3.3V?") | refused: VAON is not a number |
- trim_hyst_ok.log, trim_hyst_garbled.log: trim_ok_70C_3v6.log with a hysteresis line appended (31.250 mV, and one with no value).
