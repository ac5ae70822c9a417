# Design failures

Each design failure met while building guetrim: what was seen, why, and what changed. Runs named here are
`signoff sim` runs of one bench at one corner on the schematic, unless a line says otherwise.

## bod_comp: no hysteresis from the cross-coupled load (first cut)
- Symptom: a DC sweep of bod_comp alone (bench-side bias, tt) showed the same rising and falling threshold
  with HYST high, for a cross-coupled pair of 0.5 times the diode load's width.
- Cause: a diode load with a cross-coupled pair latches only when the pair's gm exceeds the diode's
  (width ratio above 1); below it the pair only lowers the load's impedance.
- Fix: ratio 1.35 (17 mV at the inputs); then replaced, see the next entry.

## bod_comp and bod_out: RST_N chattered at the trip, and the run stopped on "Timestep too small"
- Symptom: detect at tt (with a stand-in ladder) stopped at the trip. The waveforms up to there showed
  RST_N falling, HYST rising, COMP turning back up and RST_N rising again.
- Cause: two faults together. The two-stage comparator's gain was about 250, so COMP crossed the next
  inverter's threshold slowly, within a few mV of input; and the switched cross-coupled pair regenerates
  with C/gm of about 15 us at 50 nA, while in the first microseconds after HYST rose it pulled both load
  nodes down together, which moved COMP back across the threshold: a relaxation loop through HYST.
- Fix: hysteresis by a switched current of 0.29 IU into load A (it acts at once and in one direction only),
  and a third gain stage (common source on IU/2), so COMP swings rail to rail within tens of microvolts.
  The trip at tt moved from 1.0761 V to 1.0810 V (the 2-stage gain error was 4.9 mV at the rail) and the
  hysteresis from 37.2 mV (8 mV of it gain error) to 30.7 mV.

## bod_comp: the hysteresis switch shorted load A to VSS for an instant
- Symptom: detect at tt again released just after the trip; load node A fell from 0.72 V to 0.05 V as
  HYST rose.
- Cause: the switched current was steered by two NMOS switches (into A on HYST, to VSS on HYSTB); while both
  conducted during the edge, A was tied to VSS. (An earlier form with one switch and no dump let the node
  behind the switch charge to VAON and kick A on every edge.)
- Fix: one PMOS switch at the source end of the current source stack (gate HYSTB): off, the stack carries
  nothing; on, its current rises smoothly into A.

## bod_out: TRIM_EN's level shifter started high
- Symptom: detect at tt stopped at 14 us, while VCORE ramped: TEN (TRIM_EN at VAON levels) sat at 2.2 V.
- Cause: only one side of the shifter's latch had a start-up capacitor (LSB to VAON); the other side, TEN,
  floated and followed VAON through the PMOS's gate-drain capacitance.
- Fix: a MOS capacitor from TEN to VSS as well.

## Whole circuit: "Timestep too small" at logic edges
- Symptom: whole-circuit runs stopped at logic edges ("trouble with node vaon" or "xdut.pb"), at one
  corner and not another, and moved with tiny changes of the deck.
- Cause: ngspice's default chgtol of 1e-14 C suits pF nodes; this circuit's nodes are fF, and the PSP
  models' internal gate nodes and the MIM model's 55 mohm series resistor make very short time constants.
  The step control then collapsed at fast edges.
- Fix: `method=gear reltol=1e-4 chgtol=1e-16 trtol=1` for every run ([spice] options in
  signoff/guetrim.toml). With it the detect bench ran at tt, ss_cold and ff_hot; four other option sets
  each failed at one corner at least.

## ref_ok node: the MIM start-up capacitor
- Symptom: with the MIM capacitor (cap_cmim) from VAON to ref_ok's node, runs stopped on the step control
  when that node crossed its inverter's threshold.
- Cause: the stiff 55 mohm series resistor of the kit's MIM model (see the entry above).
- Fix: a MOS capacitor (PMOS, gate on VAON over its own n-well on the node), in accumulation while the
  node follows VAON, about 110 fF on 50 um^2, smaller than the MIM it replaces.

## trimrange: 64 restarted runs overran the bench budget
- Symptom: one run per code (alterparam, reset, start-up, window) took 7.5 minutes at tt.
- Cause: each restart repeated the start-up, whose first 7 us alone took 1,700 time points.
- Fix: one transient for all codes: the run stops when DET falls, the code and the core rail's next
  window are set with `alter`, and the run resumes. 2 minutes at tt.

## trimrange: still over its time budget (open)
- Symptom: with the real ladder, the single-transient trimrange takes 15 minutes at tt (14.5 with a swing
  to 1.2 V between codes, 15 with small steps about each trip), against the 3 core-minute budget.
- Cause: each of the 65 code changes costs about 13 s of simulation: the ladder (423 devices, LIN loaded by
  some 20 pF of gates) settles again after every change on nA currents. The whole circuit runs at about
  2 minutes a millisecond of simulated time, against 8 s with an ideal ladder.
- State: open. The bench keeps a 60-minute limit in signoff/guetrim.toml so that it finishes; its rows are
  met at tt. Next: fewer, larger ladder units (the sizing trades units against length), or a faster
  settling of LIN after a code change.

## bod_ladder_ctl: the pin level shifters held no state from a first power-up
- Symptom: powerup_slow (10 ms VAON ramp, VCORE at 0) released RST_N at VCORE = 0.88 V (tt) and 1.01 V
  (ss_cold), below the 1.080 V trip.
- Cause: each shifter's latch was a cross-coupled PMOS pair alone. With VCORE dead both input NMOS are
  off, and both sides rested high: every steering switch off, so the IR source drove LIN to VAON. When
  VCORE came up the shifters resolved, but LIN (some 20 pF of ladder gates on 100 nA) took hundreds of us
  to come back, and the ladder poured current into the tap meanwhile, lifting it above VREF early.
- Fix: a weak cross-coupled NMOS pair in each shifter (and in TRIM_EN's), making two cross-coupled
  inverters that always hold one true and one false side. powerup_slow at tt then met reset_ok = 1.
  Later runs: met at ss_cold and ff_hot too (`signoff sim ... powerup_slow`, one run at each corner).

## bod_out: RST_N released before the reference had started on a slow always-on ramp
- Symptom: coreup_ramp_10ms (VCORE and VREF already valid, VAON ramped in 10 ms) missed at every corner:
  at tt RST_N rose at VAON = 1.19 V, 0.52 ms before NB reached its final value less 25 mV (at VAON =
  1.36 V); refok_first_slow_us = -524.
- Cause: below about 1.4 V the reference is starved of headroom and runs at a fraction of IU (some 16 %
  at 1.2 V), which is still far above ref_ok's leakage threshold; COMP and vref_ok agree, and nothing in
  ok watched the always-on rail itself.
- Fix: an always-on level gate, aon_ok, in bod_out's NOR (now NOR4): two PMOS diodes against IU/4 from NB,
  read by an NMOS against IU/4 from PB, with a MOS capacitor so that its output starts at "too low". A
  stand-alone run of bod_ref with the gate (10 ms ramp, by hand at the three corners) put its threshold at
  1.82 V (tt), 2.04 V (ss_cold) and 1.54 V (ff_hot), against the reference's start at 1.36, 1.49 and
  1.20 V; one diode was too low (0.87 V at tt) and three too high at ss_cold (2.76 V against a 3.0 V
  rail). coreup then released RST_N at VAON = 1.83 V (tt) and 2.05 V (ss_cold): coreup_slow_ok = 1.

## ladder bench: mismatch samples stopped at the start
- Symptom: `signoff sim ... ladder --corner tt --samples 20` gave no value on 4 of 20 samples with KLU
  ("timestep too small" at node PB at the first timepoint) and on 3 of 20 with Sparse (at 12 to 27 us).
- Cause: the bench started from .ic with uic. Without an operating point the reference's start-up MIM
  capacitor starts uncharged, so its start-up device kicks PB from 2.5 V to 0.15 V in the first ns
  (a saved run of sample 6), and the reference swings through a stiff excursion before settling.
- Fix: the same .ic (now on every node of the reference, from the nominal run's operating point) without
  uic: ngspice solves the operating point with those nodes held. Samples 6, 7 and 8, which had stopped,
  ran through with the DNL that the earlier runs of the same samples gave (0.1551, 0.1107, 0.1568 LSB).
  The 20 samples then ran at tt and ss_cold (DNL at most 0.247 and 0.272 LSB), but one at ff_hot (sample
  10) stopped on "timestep too small" at node PB at a code change (3.2 ms). With trtol=7 in place of 20
  it ran through (0.148 LSB), at about 3 minutes a run against 1 to 2.5 before: over the bench budget of
  3 core-minutes at tt by a little (open, as for trimrange). KLU is no way out: it cannot hold .ic nodes
  through an operating point.

## coreup bench: the 10 ms ramp overran its 30 minutes at ff_hot
- Symptom: `signoff sim ... coreup --corner ff_hot` ran out of time (30 minutes) on the loaded machine.
- Cause: its 10 ms run takes steps of at most 2 us; the first 2.5 ms alone took 270 s of CPU at ff_hot,
  with or without the aon_ok gate (265 s without it, a hand run of the same deck).
- Tried, each a full hand run of the bench's deck at tt, ss_cold and ff_hot: steps of at most 10 us (6 s
  for the first 2.5 ms at ff_hot), at most 5 us with a 10 us print step, 5 us, 10 us with trtol=7, and
  2 us with trtol=7. Each stopped on "timestep too small" at node PB at one corner at least, near a
  logic transition of the slow ramp (tt at 1.74 ms and 3.59 ms, ss_cold at 2.23 ms and 6.82 ms, ff_hot
  at 3.10 ms); 2 us with trtol=7 ran through at ff_hot only, in 1,630 s of CPU. A MOS capacitor in place
  of the reference's start-up MIM did not help either (hand runs, reverted).
- State: the bench keeps 2 us steps and the configuration's trtol=1 (met at tt and ss_cold in signoff sim runs) and
  has 60 minutes in signoff/guetrim.toml. Open: a bench that runs the slow ramp in minutes.

## collapse bench: its first time point past the 1.0 V crossing counted as "held"
- Symptom: the clean-clone CI run (commit 6db9363) gave core_collapse 0 at ss_cold: "worst RST_N - 0.1
  VAON while held 2.7 V", with RST_N at 3.0 V.
- Cause: a measurement fault, not the circuit's. The only point in breach (a hand run of the CI's deck
  with the waveform written out) was the first time point past VCORE's fall through 1.0 V (VCORE =
  0.999996 V at 151.6667 us), where the 10 us detection allowance should already apply; ngspice's
  interpolated crossing time did not place that point inside the window. At tt and ff_hot no point
  fell so close to the crossing. RST_N fell 0.04 us after the crossing at ss_cold.
- Fix: the allowance window opens 0.1 us before the crossing. Before the crossing VCORE is above 1.0 V,
  where nothing is held, so no time point that was judged before is excused now.

## trimsearch bench: stopped at the search's last bit decision
- Symptom: in the clean-clone CI run of commit 6db9363, trimsearch stopped on "timestep too small"
  (cause unrecorded) at 1.0181 ms at tt, ss_cold and ff_hot: the last bit decision of the search, so
  main_corners, trim_done, trim_code_held and trim_release had no figure.
- Cause: not found. The time step collapsed where a code change of the logic (through d_cosim and its
  10 ns bridges) meets the ladder and the comparator; the bench's steps could grow to 1 us in between.
- Tried (hand runs of the CI's deck at tt): trtol=7, and chgtol=1e-15, both stopped at the same point;
  steps of at most 0.5 us ran through (k = 33, DONE, code held, released, trip 1.07996 V).
- Fix: steps of at most 0.5 us. `signoff sim signoff/guetrim.toml trimsearch` at tt, ss_cold and ff_hot
  (schematic) then ran through: trip 1.07996, 1.0796 and 1.0789 V, k = 33, 33 and 34, DONE set, code
  held and released at each; the clean-clone CI run of commit c409161 gave the same at all three.

## bod_ref: the reference stayed dead when knocked to zero with VAON steady (R14)
- Symptom: review of commit cdcc47c: with the loop forced to zero and VAON steady, bod_ref stayed dead (65 pA
  after 30 ms at tt), and RST_N stayed high, because ref_ok was a power-up latch read from fA mirror currents.
- Cause: the only start-up was the MIM capacitor CS, which lifts X on a VAON edge alone; ref_ok's pull-up was
  the leakage of an off PMOS, with a 110 fF MOS capacitor on its node.
- Fix: a chain of three PMOS diodes and a PMOS gated by NC feeds X from VAON, so X rises whenever the loop is
  dead; the running loop holds NC near 1.2 V and starves the chain (under 0.1 nA at tt, 5 nA at ff_hot, hand
  runs of bod_ref with the detector's loads). ref_ok now compares four NB units in parallel against a copy
  of a bias chain's current (four PMOS diodes from VAON to VSS, 3 to 55 nA over the corners) on a small node
  read by a skewed inverter. refzero (new bench, schematic): RST_N asserted 3.6 us (tt), 6.2 us (ss_cold)
  and 0.44 us (ff_hot) after the knock, and released again once the loop had restarted.

## bod_ref: without the MIM capacitor the detector read a trip of 1.100 V at tt
- Symptom: detect at tt (schematic), with the chain alone as start-up: trip_v = 1.1 V and hyst_mv = 19.9.
- Cause: the detector was released about 40 us after power-up, but the ladder's gate line LIN (about 20 pF)
  was still charging at IR (1.37 V at 40 us, 2.0 V at 100 us, against 2.23 V settled), so the ladder's
  current and the trip were still wrong when the bench's ramp began at 105 us. The MIM kick had pulled PB
  hard at power-up, and the IR source's surge precharged LIN.
- Fix: CS kept for the power-up kick, the chain added for the re-arm. detect at tt then gave 1.0813 V and
  30.5 mV, as before.

## bod_out: vref_ok with a chain pull-up read an inverter threshold at pA (R17)
- Symptom: vrefth at tt (schematic): the rising crossing at 0.23 V, and no falling crossing down to 0.18 V.
- Cause: the chain's current falls steeply as node V rises; at a mid-rail inverter threshold (1.65 V) it is pA,
  so V moved only at pA and the threshold sat where the sense device carries pA.
- Fix, first try: the inverter on V skewed like ref_ok's (threshold near 0.8 V) and MVN narrowed to 12u. vrefth
  at tt then gave 0.339 V falling and 0.340 V rising, but at ss_cold the chain still gave well under 1 nA at
  0.8 V: the falling crossing lagged the 2 mV/us coarse one by more than 40 mV.
- Fix: the chain now runs from VAON to VSS on its own (MK1..MK4), and V and R take copies of its top diode's
  current, which do not depend on their own voltage: R one copy, V four series copies (a quarter); MVN 20u.
  vrefth (schematic): tt 0.3549 V rising, 0.3532 V falling; ss_cold 0.4088, 0.4039; ff_hot 0.2528, 0.2521.

## bod_out: RST_N released at VAON = 1.83 V (tt), below the supply at which the trip holds (R19)
- Symptom: review of commit cdcc47c: with VCORE valid and VAON ramping, RST_N released at 1.83 V (tt) and
  2.05 V (ss_cold), while the ladder's IR source needs more headroom.
- Measured (hand runs of a VAON step sweep with TRIM_EN high, COMP read directly, schematic): the code-32
  trip holds (1.0787 V at ss_cold, 1.0792 V at tt) down to 2.45 V at ss_cold and 2.40 V at tt, and leaves
  its limits below 2.40 and 2.25 V as LIN (2.40 V at ss_cold, 2.23 V at tt) loses the IR source's headroom.
- Fix: a third PMOS diode in aon_ok. coreup (schematic): release 2.478 V against a trip floor of 2.269 V at
  tt, 2.774 V against 2.438 V at ss_cold, both under the 3.0 V rail.

## coreup bench: the 10 ms ramp took 16.5 minutes at ff_hot (was open)
- Cause: 5,000 steps of at most 2 us on the whole circuit, most of them where nothing happens; the first 2.5 ms
  (0 to 0.8 V) alone took 270 s at ff_hot.
- Fix: the slow run keeps the 10 ms slope only from 0.9 to 2.0 V (the reference starts near 1.36 V at tt)
  and through the release, which it finds on a ten-times-faster ramp, then measures again at the 10 ms slope
  after a 0.15 V dip. The trip-floor search is a third run in the same deck (seven VAON levels, bisection).
  coreup with all three runs: 233 s of CPU at tt, 303 s at ss_cold.
