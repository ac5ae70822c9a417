Design review
=============

This is the project's one review table. It holds the design-review findings on the architecture (R1
to R13, and S1 to S3), on the first cut of the circuit (R14 to R21), on the trim logic, its pin mux and
the real-number model (L1 to L9), and on the signed-off schematic (R22 to R31, R37, R38 and D1).
Each row gives the failing case that was shown, its severity, the fix (or the reason for none) and the
row or test that covers it. A state of "met" refers to the run named in the README's table of results;
a row that is not met stands in signoff/pending. Every row named below was met in the clean-clone CI
run of commit 34bc8ce, except where a row says open.

Severity: *high* means the macro fails its function in a case that can occur in use; *medium* means a
limit is missed or a check does not see what it claims; *low* means cost or clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - ref_ok sensed only PB, so its node sat at VAON with the reference dead or alive.
     - high
     - NB into bod_out; an NMOS mirror of NB pulls the node down against a pull-up that does not come
       from the reference.
     - refstart, powerup_fast, powerup_slow, coreup, refzero: met at tt, ss_cold and ff_hot
   * - R2
     - Pins at zero after a core-rail collapse gave code 0, whose release at ss_cold lay above 1.2 V.
     - high
     - Pins carry T = k xor 32, so zero pins give k = 32; the shifters hold their state while VCORE
       is down.
     - powerup_fast, powerup_slow (pins at zero), core_collapse: met; the shifters latch from a first power-up with VCORE dead (doc/failures.md)
   * - R3
     - VREF missing or late released RST_N with VCORE dead.
     - high
     - vref_ok gates the release; its node starts high through a MOS capacitor to VAON, so a fast VAON ramp with VREF at 0 V cannot release RST_N before V has risen (doc/failures.md).
     - vref_zero, vref_late, vref_threshold: met
   * - R4
     - The verify step wrapped from code 0 to 63 when the die was out of range.
     - medium
     - The verify step saturates at 0 and raises DONE with FAIL.
     - logic_bench (DET stuck at 0 and at 1, a die out of range, the verify step down to code 0): met
       in the clean-clone CI run of commit 34bc8ce; the planted fault logic_verify_wrap fails it
   * - R5
     - A trim logic reset by RST_N restarted at every kept bit.
     - high
     - trim_sar is reset by TRIM_RST_N alone; RST_N is held low while TRIM_EN is high.
     - trim_done, trim_code_held (CODE and DONE), trim_release: met at tt, ss_cold and ff_hot;
       logic_bench's hold case (brown-outs in the model with TRIM_EN low)
   * - R6
     - The DNL budget left out the steering pairs' mismatch.
     - medium
     - 0.1 LSB to the NMOS ladder and 0.1 LSB to the switches, in quadrature; the sizing script sizes
       the MSB pair.
     - doc/ladder_size.md, ladder_dnl, ladder_dnl_extracted: met on the extracted array
   * - R7
     - OUT at 0.6 V and DUMP at 0 V gave the two switch states different VSD.
     - medium
     - DUMP held near 0.6 V by a diode-connected NMOS.
     - ladder_dnl (the array bench holds DUMP with the same diode): met
   * - R8
     - Two current sources in series on LIN left its voltage undefined.
     - high
     - The gate line is tied to LIN, so the ladder is diode-connected on its input.
     - ladder, detect, trimrange: met
   * - R9
     - The kept code's trip lay 0 to +1 LSB above 1.080 V, past the stretch band.
     - medium
     - The sink takes IR/128 more while TRIM_EN is high.
     - trip_trimmed_stretch (printed), trimsearch, trim: met
   * - R10
     - The trim range's worst case is res bcs at 0 C, not ff_hot.
     - medium
     - Restated; res bcs at 0 C with ss and with ff transistors are among the crossing runs.
     - doc/crossings.md (trimrange at x_ss_rcbcs_0c and x_ff_rcbcs_0c): met (up 69.879 and 68.63 mV,
       down 67.698 and 66.49 mV, schematic blocks with the extracted array, commit c968b62)
   * - R11
     - The MSB leg areas were 2 to 5 times too small for the DNL limit.
     - medium
     - Sized at ss_cold from the fitted physics-based mismatch model.
     - doc/ladder_size.md, ladder_dnl: met
   * - R12
     - Slow ramps over 500 mV would have overrun CI.
     - low
     - Slow ramps only inside +-20 mV windows about the expected threshold.
     - every bench; CI's time, printed by .ci/run: windows built; trimrange uses 0.5 mV/us, its rows being differences of trips where the lag cancels; the 3 core-minute budget a run is missed (signoff/pending: bench_budget)
   * - R13
     - After the search, RST_N had no falling edge to measure.
     - high
     - After DONE the code is held on the pins, TRIM_EN falls, VCORE rises to 1.2 V, then the trip
       window.
     - main_corners, trim_release, trip_trimmed: met at tt, ss_cold and ff_hot
   * - S1
     - The trim procedure reset the logic before its supply was up.
     - high
     - The procedure releases TRIM_RST_N after VCORE is forced and settled with CLK running.
     - doc/datasheet.md; trimsearch follows the order; logic_reset pulses TRIM_RST_N with CLK running
       from random power-up states.
   * - S2
     - A fuse shadow reset by RST_N returns code 32 at every brown-out, so the seen hysteresis is 30 mV
       plus or minus the part's whole offset.
     - medium
     - The datasheet says RST_N must not reset the fuse shadow.
     - hysteresis_trimmed: met
   * - S3
     - ref_ok's node started at "running" from 0 V, so RST_N could release before the reference ran.
     - high
     - A MOS capacitor to VAON makes the node start high; aon_ok gates the release on the VAON level.
     - coreup_ramp_10us, coreup_ramp_10ms: met at tt, ss_cold and ff_hot
   * - R14
     - With the loop knocked to zero and VAON steady, bod_ref stayed dead (65 pA after 30 ms at tt), and ref_ok, a power-up latch read from fA mirror currents, kept RST_N high; a core-rail step to 1.0 V took 170 to 632 us to assert it.
     - high
     - A chain of three PMOS diodes and a PMOS gated by NC lifts X whenever the loop is dead (the MIM capacitor stays for the power-up kick); ref_ok compares four NB units against a copy of a bias chain that does not come from the reference.
     - refzero (ref_zero_assert, ref_zero_restart), fault ref_startup_open: met at tt, ss_cold and ff_hot; the fault is caught
   * - R15
     - bod_comp had three stages and an offset current for hysteresis, not the specified two-stage
       comparator with a switched positive-feedback pair.
     - medium
     - Two stages (a PMOS input pair on diode loads, a second stage that compares twice load A against load B through a 1:2 mirror), and an unequal cross-coupled pair switched in at its drains while reset is asserted, so it moves only the release threshold and cannot latch (doc/failures.md).
     - hysteresis, hysteresis_mismatch, hysteresis_trimmed, delay: met at tt, ss_cold and ff_hot and over mismatch
   * - R16
     - ngspice's default gmin (1e-12 S) took about 2 % of IR out of the array.
     - medium
     - gmin = 1e-15 in every run ([spice] options); the ladder bench prints the array's current balance.
     - ladder_balance (at most 0.1 %), ladder_dnl, main_typical: met (at most 0.0013 % at tt, ss_cold and ff_hot, 20 samples each)
   * - R17
     - vref_threshold was the ramp's figure: 0.195 V at 0.05 mV/us at ff_hot, below the 0.2 V floor.
     - medium
     - vrefth finds the static level from slow ramps in both directions; vref_ok reads V, pulled up by a quarter copy of a bias chain that does not depend on its own voltage, against a 20u sense device; 10 fixed-seed mismatch samples on the row.
     - vref_threshold: met
   * - R18
     - The trip, hysteresis and trim-range measurements had no executable known answer; a fall edge
       changed to rise, a swapped sign or a factor of 2 passed every case.
     - medium
     - tests/benches.test runs the detect and trimrange decks and scripts/trim.tcl on a stand-in with a
       known trip and hysteresis (tests/cases/standin_guetrim.spice), including a planted negative
       trim step; copies of each deck with a swapped edge, a swapped sign or a factor of 2 must fail.
     - tests/benches.test (make test): passes
   * - R19
     - With VCORE valid and VAON ramping, RST_N released at VAON = 1.83 V (tt) and 2.05 V (ss_cold), below the level at which the IR source has headroom and the code-32 trip holds.
     - high
     - A third PMOS diode in aon_ok raises the release level above the trip floor at every corner.
     - coreup (coreup_aon_margin: release level minus trip floor, printed with both levels): met at tt, ss_cold and ff_hot
   * - R20
     - refstart and refloop loaded PB and NB nine times too lightly.
     - medium
     - refstart and refloop load PB and NB with the detector's own gates, counted from the netlists (73 unit NMOS gates on NB; 11 unit and 2 longer PMOS gates on PB), one of each being the measuring copy.
     - ref_startup, ref_loop: met at tt, ss_cold and ff_hot
   * - R21
     - CI took 58 minutes against 30.
     - low
     - The ladder's DNL from 64 settled points of the array alone (benches/array.sp); trtol = 7 in trim (trimrange went back to 1: doc/failures.md); 1 us code edges in trimrange; the coreup slow ramp kept at its slope only where the reference starts and RST_N releases.
     - CI's time, printed by .ci/run; doc/benches.md: missed, 44 minutes in the clean-clone CI run of commit 34bc8ce (signoff/pending: bench_budget; R30)
   * - L1
     - DET stuck low (VREF missing, the reference not started, VAON low or VCORE forced too low all give DET = 0 at every code) ended the search at k = 63 with DONE high and FAIL low, a code some 58 mV too low.
     - high
     - A two-sided verify: once DET is low at k, k + 1 must read DET high; the logic steps up while it reads low, and stops with FAIL at k = 63.
     - logic_bench (DET stuck at 0 gives FAIL at k = 63; a die whose answer is 63 is rejected)
   * - L2
     - One wrong clear decision (DET high for one sample at a bit) was never caught: a die whose answer is k = 45 ended at k = 31 with FAIL low.
     - medium
     - The same two-sided verify steps back up to the answer.
     - logic_bench (a wrong clear at the MSB and at bit 2)
   * - L3
     - TRIM_EN falling in the middle of a search left the search taking decisions against CODE_PIN in normal mode, then raising DONE with a corrupted code.
     - medium
     - A synchronised TRIM_EN that is low before DONE returns the logic to idle at k = 32; the next rising edge restarts the search.
     - logic_bench (TRIM_EN dropped in the search and in the verify step)
   * - L4
     - Nothing measured the decision time the settling wait depends on. compdc timed the comparator alone at 0.6 mV past its threshold at 23 to 25 us at the three corners and up to 30.8 us at the crossing corners, and in trimsearch at tt DET at k = 33 rose 47.7 us after the step from 32, so with WAIT = 40 the logic kept k = 33, one LSB below the trim bench's code.
     - medium
     - WAIT = 100: the logic samples DET 99 us after a code change, twice the whole circuit's 47.7 us. compdc prints the comparator's decision time, held by a row to under a third of the wait.
     - decision_time; trimsearch and trim keep the same code at tt
   * - L5
     - The model's DET and RST_N ignored vref_ok, so with VREF at 0 V the model's search ended at k = 0 with FAIL while the circuit's ended at k = 63.
     - medium
     - The model holds DET and RST_N low while VREF is below its vref_ok level (parameter VREF_OK). The reference's start and the VAON level are not modelled; the model's rows are taken with both valid.
     - model/guetrim_rnm.sv; logic_bench's DET stuck at 0 stands for the circuit's case
   * - L6
     - trimsearch gated CLK off before VCORE rose, so code_held could not see a fault driven by DET or RST_N after the search, and DONE was never measured after it.
     - medium
     - CLK runs to the end of the run; code_held compares CODE, T, DONE and FAIL from the search's end to the trip.
     - trim_code_held
   * - L7
     - The datasheet gave no rule for a fuse shadow corrupted by a VCORE dip: pins reading k = 0 on an ss, 0 C die put the release above 1.2 V.
     - medium
     - The datasheet requires the shadow to be cleared to zero (k = 32) by a VCORE power-on or brown-out reset above its retention voltage, and the pins read zero until the shadow is loaded.
     - doc/datasheet.md
   * - L8
     - The model's delay passed a 200 ns dip of VCORE through as a 200 ns RST_N pulse 3 us later.
     - low
     - The model's comparator delay is inertial: a change shorter than TDELAY does not reach RST_N or DET.
     - model/guetrim_rnm.sv
   * - L9
     - The datasheet's search time (under 0.4 ms) held only up to two verify steps, and its procedure did not reload and check the fuse shadow before TRIM_EN fell.
     - low
     - The datasheet gives the longest search as DONE's timeout and the shadow's reload and check as a step.
     - doc/datasheet.md
   * - R22
     - A fast always-on power-down never asserted reset: VCORE at 1.2 V, VAON from 3.3 V to 0.5 V in 20 us at tt, RST_N followed VAON down, because aon_ok's start-high capacitor outran its pull-up.
     - high
     - Open: the always-on power-on reset (bod_por, with a kick that acts on a rising VAON only) takes over aon_ok's job.
     - signoff/pending (bod_por and its rows)
   * - R23
     - aon_ok released at 2.78 V at ss_cold with no hysteresis and spread from 2.11 to 2.78 V over the corners, so ripple on a slow ramp could chatter RST_N.
     - medium
     - Open: the power-on reset's window and hysteresis replace it.
     - signoff/pending (por_typical, por_corners, por_mismatch, por_release)
   * - R24
     - An open VREF pin was not seen. VREF reaches only gates, so with its driver let go and 1 pF on the pin RST_N was still at 3.3 V 1 ms later at tt, and a pin left between about 0.36 and 0.6 V moved the trip down without reset.
     - high
     - MVS1 to MVS10 in bod_out, ten 0.5/8 um NMOS in series on NB, sink about IU/50 from VREF, so an open pin falls into vref_ok's window. The sink moves the trip by some 20 uV.
     - vref_open, vref_sink_shift (vrefopen)
   * - R25
     - The hysteresis rows read both thresholds on 0.1 mV/us ramps, so the comparator's lag entered hyst_mv twice, and the static hysteresis was 23.7 mV at the rail at ss_cold, too close to 20 mV once temperature and mismatch were added.
     - medium
     - A switched sink of 0.7 IU/4 on INP across the divider's rhigh, nearly flat over temperature, carries half of the hysteresis, and the cross-coupled pair was made smaller (0.8/40 um, still wide enough to hold COMP low through a fast VAON ramp at ff_hot; Design failures). detect and trim read the falling trip and the release threshold from DC sweeps of the whole circuit, each started from a settled snapshot of its state and followed to the end of its branch, so hyst_mv is the static release less the static falling trip.
     - hysteresis, hysteresis_mismatch, hysteresis_trimmed; tests/static.test; compdc prints the block's static hysteresis
   * - R26
     - vref_threshold was judged at tt alone, from slow transient ramps.
     - medium
     - vrefth is a DC sweep of bod_out with bod_ref, down and back up, with the states checked. The row runs its 10 samples at tt, ss_cold and ff_hot.
     - vref_threshold
   * - R27
     - powerup_fast and powerup_slow held RST_N low only below 1.080 V and collapse only below 1.0 V, so a release that ignored the hysteresis passed.
     - medium
     - The three benches hold RST_N low until VCORE passes the falling trip at the pins' code plus 20 mV (1.100 V at code 32, 1.137 V at code 16).
     - reset_ramp_10us, reset_ramp_10ms, core_collapse
   * - R28
     - trimrange printed figures from trips it did not find: a code whose DET never rose in its window took the window's start as its trip, and one whose DET never fell kept the last code's trip.
     - medium
     - A window where DET does not rise within 40 us of the code change, or does not fall, stops the walk, and the deck prints no figure.
     - tests/benches.test (trimrange-norise, trimrange-nofall on the stand-in); trim_range_up, trim_range_down, trim_monotonic
   * - R29
     - The README's results table named a CI run older than a change to compdc, and called compdc's source the whole circuit.
     - low
     - The README's table comes from the clean-clone CI run of the commit that carries it, and each row names its source (compdc is bod_comp with bod_ref and bod_div).
     - README, Results
   * - R30
     - CI took 75 minutes against 30, most of it static figures taken from long transients.
     - medium
     - Static figures now come from DC sweeps: the ladder's 64 codes (6 to 15 s a run against some 100 s), vref_threshold (a block deck of seconds, now at every corner), and detect's and trim's trips and hysteresis (sweeps from settled snapshots). The model's trip windows and coreup's trip-floor search were shortened. CI took 2,653 s against 4,520 s. Not met: CI's 30 minutes, and trimrange (956 s) over 3 minutes; trimrange and trim's search stay transients, because a code change flips the pin level shifters, a fold that Newton does not cross.
     - bench_budget (signoff/pending, open); doc/benches.md (Run times)
   * - R31
     - The schematics are net lists with symbols and no wires, and figures stood in several documents with different values (2.34 against 2.5 mV a code, 38 against 40 rows).
     - low
     - Each figure has one home: the datasheet holds the characteristics, the README the results table, and the two were compared. The sheets' wires are open: they come with the drawn blocks.
     - signoff/pending (schematic_wires)
   * - R37
     - `make sim`, the README's main command, stopped on a fresh clone because the drawn array was not built.
     - medium
     - `make sim` builds the netlists, the logic and the drawn array, and .ci/run runs it after `make test`.
     - .ci/run
   * - R38
     - The datasheet gave the release levels with VCORE up first (2.11 to 2.78 V) as intended, and its FAIL table read a missing VAON as DET stuck low.
     - low
     - Both stated as they are.
     - doc/datasheet.md; signoff/pending (por rows)
   * - D1
     - With VAON at 0 V and VCORE up, DET reads high (bod_out's output stage has its gate at 0 V), so DET = 0 whenever VAON is low holds only while VAON is present.
     - low
     - None. DET is read only by the trim logic, which runs with VAON present on the tester; without VAON a search sees DET stuck high and ends with FAIL at code 0, which logic_bench covers. A fix (a VCORE-level detector of an absent VAON into a NOR in place of DET's inverter, some five devices) was tried on a copy of bod_out and left out, since it adds VCORE current and a second path into DET for a case the logic already reports.
     - logic_bench (DET stuck at 1)
