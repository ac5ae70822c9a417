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
