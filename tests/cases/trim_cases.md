# Logs for tests/trim.test

Each trim_*.log is a test input in the form of ngspice's log of the deck that scripts/trim.tcl
writes: the lines the script reads (analysis temperatures, settling checks, trials, the search's end,
the measure lines, trip_v, error lines) and a few measure prints it must skip. The texts were taken
from runs of that deck at the tt corner's header, then cut down to those lines; they are kept as fixed
text and are not regenerated unless the deck's search changes. In the first runs the top level was a
behavioural stand-in of spice/guetrim.spice (B-sources: trip(k) = 1.0923 V - (k - 32) x 2.344 mV,
less half an LSB while TRIM_EN is high) with a resistive tap (1.5 and 1.875 Mohm) for the settling
check, so the logs have a known answer; that stand-in is a test input, not the IP, and is not kept.

When the verify step became two-sided (the extra trial at k + 1), the logs whose trials end at the
kept code no longer replay, and were remade: trim_ok_70C_3v6.log and trim_temp_not_applied.log, and
from the first the two trim_hyst logs. They come from scripts/trim.tcl run as tests/benches.test's
run_trim runs it, on tests/cases/standin_guetrim.spice with sioff = 10 mV, silsb = 2.344 mV,
sihyst = 30 mV, sikbad = 99 and sitau = 1 us, SIGNOFF_TEMP = 70 and SIGNOFF_VDD = 3.6, and a header
of `.param vdd = 3.6 vcore = 1.2` and `.temp 27` (the tt corner's temperature). Each log is the
run's trim.log with its first two comment lines as above, cut to the lines that begin with
"Doing analysis", tapa, tapb, settle, vdet, trial, search, vaonm, rstm, measure or trip_v, and cut
after the first trip_v line (so the release that follows is left out). The other logs still replay as
they did: their runs end in FAIL at code 0 or are refused before the verify step.

The search's log ends with the kept code's two snapshots (two more analyses at 27 C and a
"snapshots" line), and the trimmed trip and hysteresis come from separate sweep runs. The logs of
the search that the tests read were cut from the logs above at their "search" line, with those
three lines appended: trim_ok.log from trim_ok_70C_3v6.log, trim_stuck1.log from
trim_stuck1_0C_3v0.log, and trim_swapped_sign.log and trim_unsettled.log from their own earlier
forms. The measurement's lines are gone with the measurement, and with them the cases that read
them (trim_temp_not_applied.log and the two trim_hyst logs). tests/static.test reads the sweeps.

| file | run | expected |
|---|---|---|
| trim_ok.log | the script as it is (cut at the search's end) | code 36 (8 trials: 36 reads DET = 0, 37 reads DET = 1), every analysis at 27 C, drift 0 |
| trim_stuck1.log | stand-in with DET tied to VCORE (stuck at 1) | code 0, fail 1: no wrap |
| trim_swapped_sign.log | the script with its control section's decision swapped (DET = 0 clears) | refused by the replay: trial 2 tests 16, the search wants 48 |
| trim_meas_failed.log | stand-in with RST_N held low | refused: an ngspice error line |
| trim_unsettled.log | stand-in with 300 pF on its tap (250 us), 27 C, 3.3 V | refused: the tap drifted 23.5 mV in the 100 us before the search |
| trim_truncated.log | the first trim_ok cut after the third trial, its last line cut short | refused: garbled trial line |
| trim_garbled.log | the first trim_ok with one VAON figure garbled ("3.3V?") | refused: VAON is not a number |
