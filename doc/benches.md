# Benches

Every row of the specification is judged by `signoff run` on one of the benches below. Each bench is a
plain ngspice deck in benches/ (or, for trim, a Tcl script that writes and runs its own deck), and each
run is one ngspice process on one thread. The exception is flow, a Tcl script that runs the OpenROAD flow
on the logic with two cores. The whole-circuit benches include spice/guetrim.spice with the
extracted ladder array; the ladder benches simulate the extracted array alone.

## What each bench covers

| bench | configuration | circuit | rows | runs in CI |
|---|---|---|---|---|
| detect | guetrim | whole detector, code 32: a power-up's settled states, then DC sweeps of the core rail from each (scripts/detect.tcl, scripts/static.tcl) | main_typical, hysteresis, hysteresis_mismatch | 3 corners, 10 samples at tt |
| trimsearch | guetrim | whole detector with trim_top through d_cosim, the fuse shadow a bench register | main_corners, trim_done, trim_code_held, trim_release | 3 corners |
| trim | guetrim | whole detector, the search replayed in a transient, then the kept code's settled states and DC sweeps at the point (scripts/trim.tcl) | trip_trimmed, trip_trimmed_mismatch, trip_trimmed_stretch, hysteresis_trimmed | 6 points at 3 corners, 4 points for 10 samples at tt |
| trimrange | guetrim | whole detector, all 64 codes, TRIM_EN high | trim_range_up, trim_range_down, trim_monotonic | 3 corners |
| model | guetrim | blocks alone (divider; comparator and output stage with the reference; ladder control and array with the reference), the model in Icarus, and the whole detector at codes 0, 32 and 63 (scripts/model.tcl) | model_agreement | 3 corners |
| ladder | guetrim | bod_ladder_array alone, 64 codes on one DC sweep (benches/array.sp, scripts/dnl.tcl) | ladder_dnl, ladder_balance | 20 samples at each of 3 corners |
| delay | guetrim | whole detector, 1.2 V to 1.0 V step | delay | 3 corners |
| iq | guetrim | whole detector, released and asserted | iq_aon | tt |
| powerup_fast | guetrim | whole detector, 10 us always-on ramp | reset_ramp_10us | 3 corners |
| powerup_slow | guetrim | whole detector, 10 ms always-on ramp | reset_ramp_10ms | 3 corners |
| refstart | guetrim | bod_ref with the detector's loads on PB and NB | ref_startup | 3 corners |
| refloop | guetrim | bod_ref, loop broken at NB | ref_loop | 3 corners |
| vref | guetrim | whole detector, VREF missing and late | vref_zero, vref_late | 3 corners |
| vrefth | guetrim | bod_out with bod_ref, VREF swept down and back up in one DC sweep | vref_threshold | 10 samples at each of 3 corners |
| vrefopen | guetrim | whole detector, VREF's driver let go after the release | vref_open, vref_sink_shift | 3 corners |
| collapse | guetrim | whole detector, core rail to 0 V and back | core_collapse | 3 corners |
| coreup | guetrim | whole detector, always-on ramps with the core rail valid, trip-floor search | coreup_ramp_10us, coreup_ramp_10ms, coreup_aon_margin | 3 corners |
| refzero | guetrim | whole detector, reference knocked to zero | ref_zero_assert, ref_zero_restart | 3 corners |
| flow | guetrim | trim_top through the stock OpenROAD flow to detailed routing, timed at the slow and fast Liberty corners (scripts/flow.tcl) | flow_routed, flow_slack_slow, flow_slack_fast | once (no_corners) |
| compdc | guetrim | bod_comp with bod_ref, driven from the core rail through bod_div: DC sweeps and two decisions at half an LSB | decision_time (the thresholds and the hysteresis are printed for the record) | 3 corners |
| logic_tb | guetrim | trim_top around the real-number model in Icarus, and the reset test (scripts/logic_tb.tcl) | logic_bench, logic_checks, logic_reset | once, no corners |
| array | ladder | bod_ladder_array alone, as ladder | ladder_dnl_extracted | 20 samples at tt |

The locked row ladder_dnl_extracted names no corners, so signoff runs its 20 samples at tt; the same
deck on the same extracted array runs 20 samples at each of tt, ss_cold and ff_hot as guetrim's
ladder_dnl and ladder_balance.

## How each bench measures

Every whole-circuit deck includes benches/fixture.inc, which places the macro as a system drives and
loads it. The rails enter through 1 ohm and VREF through 10 kohm. The T pins and TRIM_EN are driven
from the core rail through 10 kohm with 50 fF, so they fall with it, and the deck says which are high
through the control nodes c5..c0 and cten (benches/code.inc makes them from the parameters code and
ten). RST_N drives 1 pF. Unless a bench says otherwise, the always-on rail and VREF ramp in 10 us, the
core rail follows from 10 to 20 us, the code is 32 and the detector must be released by 150 us before
anything is measured. A figure whose condition can't be decided (a crossing not found, a window with no
time point) is not printed, so its row fails.

**detect.** scripts/detect.tcl finds the static falling trip and release threshold at code 32. Because
RST_N's state returns through HYST into the comparator, the whole detector is bistable between its
thresholds, and each threshold is the end (a fold) of one state's DC branch. A power-up transient
(VCORE at 1.2 V, then held at 1.100 V, pulled to 1.040 V and held at 1.070 V, with trtol = 7) leaves the
detector settled, released at 150 us and asserted at 250 us. Its node voltages there start Newton, as
nodesets, for DC sweeps of the core rail, each in an ngspice of its own. Newton runs alone (gmin and
source stepping and ngspice's transient fallback are off), so a sweep stops where its branch ends.
The released branch is swept down from 1.100 V and the asserted one up from 1.070 V, first in 1 mV
steps and then, from 2 mV before that end, in 0.1 mV steps. A sweep that stops with COMP still at its
rail is started again there. `trip_v` and `rel_v` are the means of each branch's last point and the
next planned one, and `hyst_mv` is their difference. For each branch the run prints IU (the
reference's NB diode), IR (LIN's two sources) and LIN at its start, and RST_N, HYST, COMP, DET and LIN
at its last point. A figure is printed only when each sweep starts in its state, IU is within 25 to
100 nA and IR within 50 to 200 nA at both ends, every point is in one of the two states, and COMP has
left its rail at the last point (below 0.9 VAON released, above 0.05 VAON asserted).

**trimsearch.** The datasheet's trim procedure around trim_top in Icarus through d_cosim. VCORE is
forced to 1.080 V and settles for 0.8 ms with CLK running, TRIM_RST_N is released and TRIM_EN raised.
TRIM_EN stays high for ten trials (the six bits, the verify's two and two more steps), and `done` and
`fail` are read just before it falls. The bench's fuse shadow then takes CODE, TRIM_EN falls, VCORE
rises to 1.2 V in 10 us, `release_ok` checks RST_N 50 us later, and VCORE ramps down at 0.1 mV/us for
the trimmed trip (`trip_v`). CLK runs to the end of the run, so the logic is clocked while DET toggles
and RST_N falls. `code_held` is 1 when the T pins equal CODE at the search's end and no bit of CODE,
DONE, FAIL or T moves from there to the trip (each node's largest and smallest value over that
interval are compared). `done_end` and `fail_end` are DONE and FAIL at the trip. `settle_drift_mv` is
the tap's drift over the 100 us before the search, at the rail.

**trim.** scripts/trim.tcl writes and runs its decks in the run folder, so one mismatch sample serves
the search and the measurement. The search runs at 27 C and 3.3 V with the corner's process: the deck
pauses and resumes one transient, sets each bit on the T-pin sources, runs on for the logic's wait and
reads DET, as trim_sar does. The same transient then puts the kept code on the pins with TRIM_EN low
(1 us edges), raises VCORE to 1.2 V and takes the released (1.100 V) and asserted (1.070 V) snapshots.
The nodes it saves for them come from a 2 ns run without an operating point. At the point's
temperature and supply, the trip and the release at the kept code come from the sweeps of detect,
started from those snapshots (`trip_v`, `rel_v`, `hyst_mv`). The script replays the search from the
log and checks that the tap had settled, that the search and its snapshots ran at 27 C and 3.3 V, and
that each sweep ran at the point's temperature and supply. The search itself stays a transient: a
code change flips the pin level shifters, whose flip is a fold of the DC solution that Newton does
not cross (Design failures).

**trimrange.** TRIM_EN is high, so RST_N stays low and the trip is read on DET. Code 0's trip is found by
a coarse ramp (2 mV/us) and a fine one (0.5 mV/us). Then, code by code, the code steps up by one and
VCORE rises to 25 mV above the last trip and falls on at 0.5 mV/us until DET falls. The step must
clear the comparator's lag at 0.5 mV/us, which reached 10 mV at the crossing corners with res bcs at
0 C. The rows are differences of trips taken at one ramp rate, so the lag cancels in them, and so does
the trim mode's extra IR/128. `up_mv` is trip(0) less trip(32), `down_mv` trip(32) less trip(63), and
`min_step_mv` the smallest step between neighbouring codes. A window where DET does not rise within
40 us of the code change, or does not fall after it, stops the walk, and the deck prints no figure.

**ladder and array.** The extracted array alone. A bench current IR enters LIN through a 0 V source
that measures it, OUT sits at the tap's 0.6 V, and DUMP is held by a diode-connected NMOS of the control
block's size, so its voltage moves with the dump current as it does in the detector. The 64 codes are
points of one DC sweep of a bench source x. The switch lines are driven at VAON levels through 10 kohm
and walk the codes in Gray order, so one bit changes between neighbouring integers of x, and each point
starts Newton from its neighbour a sixteenth of a code away. The array's operating point from rest
fails at ss_cold, so the sweep begins with LIN held near 2.3 V by a conductance that falls to exactly
zero before code 0, which is then solved sixteen times before it is read. Each code is read from the
switch lines at an integer of x, and the deck writes no row for a line off its rail or for a sweep that
stops short. scripts/dnl.tcl computes the DNL against the end-point LSB and the balance of OUT and DUMP
against LIN, refuses a code whose LIN is off the others', and prints LIN (`lin_v`) and the input
current (`iin_na`) at their medians. A run takes 7 s at tt and ff_hot and 15 s at ss_cold.

**delay.** At 150 us the core rail falls from 1.2 V to 1.0 V in 0.2 us. `delay_us` runs from the start
of the fall to RST_N falling through VAON/2.

**iq.** The current of the always-on source is averaged from a transient, over 150 to 250 us released
and over 350 to 450 us asserted (after the core rail falls to 1.0 V at 250 us). Each window is checked
for its state. `iaon_ua` is the larger mean.

**powerup_fast and powerup_slow.** The core rail stays at 0 V while the always-on rail ramps in 10 us or
10 ms, and ramps to 1.2 V in 10 us 50 us later, with the T pins at zero. `reset_ok` is 1 when RST_N is
at most 0.1 VAON wherever VAON is at least 1.0 V and VCORE is below 1.100 V (the falling trip at code
32, 1.080 V, plus the hysteresis floor of 20 mV), and at least 0.9 VAON from 50 us after VCORE reaches
1.2 V.

**refstart.** bod_ref alone with the detector's loads on PB and NB (73 NMOS and 8 PMOS unit gates,
counted from the netlists), one unit of each being a copy that measures IU. VAON ramps through 100 ohm
from the all-zero state (uic) in 10 us and in 10 ms. `iref_ratio` is each copy's current at the end of
a ramp over its value at the operating point.

**refloop.** The loop is broken at NB by a source at the closed-loop operating point that carries the
AC signal. With PB free the source current holds the returned current, and with PB held it does not,
so the loop gain is one less their ratio. `loop_gain` is the peak magnitude from 0.1 Hz to 1 GHz.

**vref.** The core rail becomes valid at 70 us. In the first run VREF stays at 0 V and RST_N must stay
low (`vref_zero_ok`). In the second VREF arrives 50 us after the core rail, and RST_N must stay low until
then and be high 50 us after (`vref_late_ok`).

**vrefth.** bod_out with bod_ref, COMP held high through 100 kohm, VCORE at 1.2 V and TRIM_EN low
through 10 kohm. One DC sweep takes VREF (through 10 kohm) from 0.6 V down to 0.1 V and back up in
0.25 mV steps, so the rising leg starts from the asserted state and only one operating point is solved.
The deck checks that RST_N is released at both ends and asserted at the turn, that it crosses VAON/2
exactly twice, and that ref_ok, COMP and aon_ok stay true over the whole sweep. Only then is
`vref_th_v` printed, once for the falling and once for the rising crossing. itl1 and itl2 are 500,
because with the defaults a point near the threshold could fall back to a transient operating point
that did not restart bod_ref at ss_cold (Design failures).

**vrefopen.** VREF is driven to 0.6 V through the fixture's 10 kohm until 200 us, after the detector has
released. A bench switch then lets the driver go. The pin keeps 1 pF for the pad and its wiring and
100 pA of pad leakage from VAON, in the sense that works against the sink. `vref_pin_na` is the current
the pin draws from 180 to 199 us, less the bench's leakage. `sink_shift_mv` is that current across
10 kohm times (Rt + Rb)/Rb = 1.8, the falling trip's shift at the rail. `open_assert_us` runs from the
driver's release to RST_N below 0.1 VAON. It is printed only when RST_N was released before and stays
low to the end of the run at 1.3 ms.

**collapse.** The detector starts at code 16. From 150 us the core rail collapses to 0 V, the pins go to
zero while it is down (as a fuse shadow held in reset would), and the rail returns at 210 to 220 us at
code 32. `collapse_ok` checks RST_N low while VCORE is below 1.0 V on the fall (after the delay row's
10 us) and on each rise until VCORE passes the falling trip at the pins' code plus 20 mV (1.137 V at code
16 on the first power-up, 1.100 V at code 32 on the return), and high from 50 us after VCORE is back at
1.2 V.

**coreup.** VREF and the core rail are valid before the always-on rail ramps. The core rail rises in the
first 1 us, while VAON is still below 0.35 V, because an operating point with VAON at 0 V and the core
rail up has no solution at ss_cold. The first run ramps VAON in 10 us. The second continues the first
with TRIM_EN raised, so that COMP shows the comparator's own trip, and after 100 us bisects the lowest
VAON at which the code-32 trip lies within 1.065 to 1.095 V (`aon_tripok_v`). The third starts again and
moves at the slope of a 10 ms ramp wherever something happens (0.9 to 2.0 V, where the reference starts,
and through the release) and fast elsewhere, and `aon_release_v` is VAON where RST_N releases. The
reference counts as started when NB is within 25 mV of its final value. `coreup_fast_ok` and
`coreup_slow_ok` check RST_N low before that and high at the end, and `aon_margin_v` is the release level
less the trip's lowest good level.

**refzero.** With every rail steady, bench switches pull PB to VAON and NB to VSS through 1 kohm from
200 to 230 us. `assert_us` runs from the knock to RST_N below 0.1 VAON. `restart_ok` checks that RST_N
stays low while the lines are held, that NB returns within 25 mV of its old value, and that RST_N is
high over 560 to 600 us. A run that stops before 600 us prints no figure.

**compdc.** bod_comp with bod_ref's bias, INN at 0.6 V, and INP driven from a core-rail source through
bod_div with the tap's 20 fF, so the tap's source resistance is the divider's rhigh. The rail is swept
both ways with HYST low and high, and `fall_v` and `rise_v` are the rail levels at which OUT crosses
VAON/2; `hyst_rail_mv` is their difference, the comparator's static hysteresis at the rail with both of
its terms (the pair and the switched sink). The gaps between the two sweep directions would show a
latching pair. A transient then holds the rail 9 mV on one side of the static threshold and steps it to
1.08 mV (0.6 mV at the tap, half of ff_hot's LSB) on the other, both ways, with HYST low as in trim.
`decide_us` is the longer of the two times to OUT's crossing.

**model.** scripts/model.tcl takes the model's parameters from block runs at the corner. The divider
alone, at 1.080 V with its tap held at 0.6 V, gives Rt and Rb. The reference, comparator and output
stage, with VREF through 10 kohm and the divider's tap ramped at the whole circuit's slope, give the
offset (the tap one delay before RST_N falls), the release shift VSHIFT (the tap one delay before RST_N
rises, less the tap one delay before it falls), the hysteresis sink IHYST and the delay on the delay
bench's step. IHYST is the comparator's INP current one delay before RST_N rises, read through a 0 V
source between the divider's tap and INP, so it is the sink that HYST switches on while reset is
asserted. The reference, ladder control and extracted array, with the tap held at its level at the trip,
give IR, the 64 ladder currents and the sink with TRIM_EN low and high. In that block run the array's
switch lines are driven from VAON-level sources through 10 kohm, the levels the control's shifters hold,
because each flip of a shifter costs hundreds of time steps. Icarus then runs model/guetrim_rnm.sv with
those parameters, and one whole-circuit transient gives the falling trips at codes 0, 32 and 63 under the
same ramp (0.1 mV/us from 5 mV above the model's static trip). At each code change the core rail is
raised to at least 50 mV over the next window's start, above the release, in both runs. `trip_err_mv` is
the largest difference. `hyst_mv` is the comparator block's own hysteresis at the rail (release less trip
on its 0.1 mV/us ramps), and `model_hyst_mv` is the model's on the same ramps, VSHIFT (1 + Rt/Rb) + IHYST
Rt plus the delay on both ramps. `hyst_err_mv` is the size of their difference. The three are printed for
the record and judged by no row.

**flow.** scripts/flow.tcl runs the stock OpenROAD flow on trim_top in the run folder, reads the
detailed router's report for `route_violations`, and times the routed design at the slow and at the
fast Liberty corner, one per OpenROAD session, with a 5% derate. `slack_slow_ns` and `slack_fast_ns`
are the worse of setup and hold slack at each.

## The logic bench

The command bench logic_tb (scripts/logic_tb.tcl) compiles two testbenches with iverilog and runs them
in vvp, in the run folder that signoff gives it. You can run it outside signoff with `make logic-tb`.
It prints checks and failures from benches/logic_tb.sv and reset_unknowns from
benches/logic_reset_tb.sv, and it exits non-zero on a compile error, a crash, or a result line that is
missing or garbled.

In benches/logic_tb.sv, trim_top drives the real-number model's T pins and TRIM_EN, and reads its DET.
CLK runs at 1 MHz, VCORE is forced to 1.080 V during trim, and CODE_PIN comes from a bench register (the
fuse shadow), which is zero at each power-up and is loaded with CODE after DONE. The model's parameters
are fixed in the bench, with the trim sink at IR/128. Each failed check prints a line that starts with
"logic_tb FAIL" and names the check.

| case | what is checked |
|---|---|
| searches | one die for each of the 64 codes, its offset placed so that the code's trim trip lies 0.05 to 0.95 LSB above 1.080 V: CODE is that code, DONE high, FAIL low (high for code 63, which has no code above it), the kept code's normal trip within LSB/2 of 1.080 V, T equal to CODE during trim and to CODE_PIN after it |
| DET stuck | DET at 0 gives FAIL at code 63; DET at 1 gives FAIL at code 0; no wrap between 0 and 63; the result held while DET toggles |
| out of range | a die whose code-0 trim trip lies half an LSB below 1.080 V: FAIL at code 0, no wrap to 63 |
| settling wait | model delay 98.8 us, 0.2 cycles inside the wait, for codes 42, 21, 0 and 63; then DET driven unknown for 98.8 us after every change of T, so a sample taken earlier leaves X in CODE |
| verify | VCORE raised by 2 LSB after the last bit's decision: the search's code 42 is stepped down to 40, one code at a time, and 41 is read; raised by 5 LSB from code 3: FAIL at code 0 |
| wrong clear | DET forced high at one bit's sample for the die of code 45: at the MSB the bits end on 31 and the verify climbs one code at a time to 45; at bit 2 they end on 43 and it climbs to 45; FAIL low |
| TRIM_EN dropped | TRIM_EN low for 127 cycles, once in the search and once in the verify step: from the fourth cycle on, DONE and FAIL low, CODE at k = 32 and T equal to CODE_PIN; raised again, a full search of eight trials gives code 45 |
| longest search | DET low for the bits, forced high down to code 1, low from code 0 up: FAIL at code 63 after 133 trials, 5,456 cycles from TRIM_EN's edge |
| hold | after trim, five brown-outs in the model (VCORE to 1.0 V and back), each dropping RST_N and DET, then TRIM_EN raised again without TRIM_RST_N: CODE, DONE, FAIL and T unchanged |
| mux | outside trim, T equals CODE_PIN for all 64 values, before and after a trim |

benches/logic_reset_tb.sv starts trim_top from Icarus's all-X state and from 16 random states (fixed
seeds, every register and input given random 0/1 values). It then pulses TRIM_RST_N low with the clock
running, and counts the X and Z bits of T, CODE, DONE and FAIL while TRIM_RST_N is low, just after it
rises and in each of 8 cycles with random inputs after it.

## Run times

From the clean-clone CI run of commit 34bc8ce (2026-12-25, schematic blocks with the extracted ladder
array), by `tclsh scripts/bench_times.tcl build/signoff/guetrim/spec`: each run's wall time on its one
thread, with eight runs side by side (flow uses two threads). CI took 2,653 s: signoff's spec check
of guetrim 2,015 s and its faults check 511 s, and `make test`, `make sim` and ladder.toml together
some 2 minutes. The clean-clone run of commit 7a5a3d2 had taken 4,520 s, its spec check
3,771 s.

signoff/guetrim.toml:

| bench | corner | runs | median s | longest s |
|---|---|---|---|---|
| collapse | ff_hot | 1 | 67 | 67 |
| collapse | ss_cold | 1 | 82 | 82 |
| collapse | tt | 1 | 78 | 78 |
| compdc | ff_hot | 1 | 5 | 5 |
| compdc | ss_cold | 1 | 11 | 11 |
| compdc | tt | 1 | 5 | 5 |
| coreup | ff_hot | 1 | 139 | 139 |
| coreup | ss_cold | 1 | 154 | 154 |
| coreup | tt | 1 | 156 | 156 |
| delay | ff_hot | 1 | 61 | 61 |
| delay | ss_cold | 1 | 67 | 67 |
| delay | tt | 1 | 64 | 64 |
| detect | ff_hot | 1 | 89 | 89 |
| detect | ss_cold | 1 | 95 | 95 |
| detect | tt | 11 | 94 | 103 |
| flow | tt | 1 | 67 | 67 |
| iq | ff_hot | 1 | 58 | 58 |
| iq | ss_cold | 1 | 68 | 68 |
| iq | tt | 1 | 63 | 63 |
| ladder | ff_hot | 20 | 6.0 | 7 |
| ladder | ss_cold | 20 | 10.0 | 14 |
| ladder | tt | 20 | 6.0 | 6 |
| logic_tb | tt | 1 | 2 | 2 |
| model | ff_hot | 1 | 139 | 139 |
| model | ss_cold | 1 | 133 | 133 |
| model | tt | 1 | 142 | 142 |
| powerup_fast | ff_hot | 1 | 42 | 42 |
| powerup_fast | ss_cold | 1 | 54 | 54 |
| powerup_fast | tt | 1 | 56 | 56 |
| powerup_slow | ff_hot | 1 | 58 | 58 |
| powerup_slow | ss_cold | 1 | 64 | 64 |
| powerup_slow | tt | 1 | 62 | 62 |
| refloop | ff_hot | 1 | 0 | 0 |
| refloop | ss_cold | 1 | 3 | 3 |
| refloop | tt | 1 | 0 | 0 |
| refstart | ff_hot | 1 | 6 | 6 |
| refstart | ss_cold | 1 | 6 | 6 |
| refstart | tt | 1 | 7 | 7 |
| refzero | ff_hot | 1 | 63 | 63 |
| refzero | ss_cold | 1 | 66 | 66 |
| refzero | tt | 1 | 81 | 81 |
| trim | ff_hot | 6 | 135.5 | 137 |
| trim | ss_cold | 6 | 139.0 | 142 |
| trim | tt | 46 | 143.0 | 156 |
| trimrange | ff_hot | 1 | 907 | 907 |
| trimrange | ss_cold | 1 | 973 | 973 |
| trimrange | tt | 1 | 956 | 956 |
| trimsearch | ff_hot | 1 | 124 | 124 |
| trimsearch | ss_cold | 1 | 145 | 145 |
| trimsearch | tt | 1 | 144 | 144 |
| vref | ff_hot | 1 | 78 | 78 |
| vref | ss_cold | 1 | 89 | 89 |
| vref | tt | 1 | 86 | 86 |
| vrefopen | ff_hot | 1 | 65 | 65 |
| vrefopen | ss_cold | 1 | 71 | 71 |
| vrefopen | tt | 1 | 70 | 70 |
| vrefth | ff_hot | 10 | 4.0 | 5 |
| vrefth | ss_cold | 10 | 5.0 | 12 |
| vrefth | tt | 10 | 4.5 | 5 |

signoff/ladder.toml:

| bench | corner | runs | median s | longest s |
|---|---|---|---|---|
| array | tt | 20 | 6.0 | 11 |

CI's 30 minutes (R21) are still missed (signoff/pending: bench_budget). One bench takes over 3 minutes
a run at tt (R12), and two come close:

- trimrange (956 s): the 64 trips stay one transient, with TRIM_EN high, each code's trip read on DET
  as the core rail falls at 0.5 mV/us from 25 mV above the last trip. A DC sweep of the core rail at one
  code works, but a code change flips the pin level shifters, latches whose flip is a fold that Newton
  does not cross (Design failures), so each code would still need a transient to settle the ladder.
- trim (median 143 s, longest 156 s, 58 runs, so the largest share of CI): the search stays a transient
  for the same reason, with 0.8 ms of settling and ten trials of the logic's 101 us wait at steps of at
  most 0.5 us (a 10 us step stopped on "timestep too small" at a code change). The trip and hysteresis
  at each point are DC sweeps from the search's own snapshots, some 30 s of the run.
- trimsearch (up to 145 s): the datasheet's trim procedure in real time with the logic through d_cosim,
  2.1 ms of the whole circuit, some 12,900 time points at tt: about 2,000 in the power-up, 200 in each
  100 us of settling and of the trip window (the 0.5 us limit, which CLK's edges also set), and 500 to
  750 in each 100 us of the search, where the logic changes the code and DET toggles.

The run times depend on the load beside them: the clean-clone run of commit 1479985, with two crossing
runs of trimrange beside it, took 2,999 s, trim up to 216 s and trimsearch 208 s at tt.

The ladder's 64 codes (one DC sweep, 6 to 15 s against some 100 s as transients) and vref_threshold (a
DC sweep of bod_out with bod_ref, 4 to 13 s, now at all three corners) gave most of the saving. model
and coreup now stay under 3 minutes: the model's trip windows start 5 mV above the model's trip in
place of 20 mV, and coreup's trip-floor search continues its 10 us run with TRIM_EN raised in place of a
power-up of its own. detect takes some 90 s for its power-up (at the configuration's trtol, since trtol 7
stopped at the dip's edge at a crossing corner) and its DC sweeps.

Operating points that ngspice reached only through its transient fallback, as signoff notes them in
that run: the ladder's first point on 5 of its 20 samples at ss_cold, refstart's operating point at
3.0 V at tt (for the line-regulation figures, which the bench then prints as void; ref_startup's own
operating point converged by Newton), vrefth's sweep on sample 3 at ss_cold, and two points of compdc's
sweeps with HYST high at ss_cold. Each of these benches checks the state its points land in (the
ladder's LIN, balance and switch lines, refstart's running current, vrefth's RST_N, COMP and ref_ok,
compdc's sweeps in both directions) and prints no row figure from a wrong one. The fallback is not yet
set as the tool notes describe (signoff/pending: fallback_ops).
