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

## bod_comp (two-stage redesign): the falling trip lagged a slow ramp by 5 mV
- Symptom: detect at tt, schematic of the first two-stage draft (loads 2u/40u, second stage copying half of
  each load current): trip 1.0753 V and hysteresis 36.6 mV, where a DC sweep of the comparator alone put
  the trip 0.25 mV below VREF at its inputs (1.0795 V at the rail) and the static hysteresis at 29.5 mV.
- Cause: the second stage's output is a current-comparing node of about 20 fF. On a ramp of 0.1 mV/us
  at the rail the input overdrive needed to swing OUT from VAON to bod_out's inverter threshold grows as
  the square root of (swing x ramp rate x C / gm), about 2.5 mV at the inputs with 0.6 uS of effective
  transconductance, and the same lag adds to the release threshold.
- Fix: the second stage takes twice load A's current against load B's through a 1:2 PMOS mirror (two
  fingers of the unit on each side, so the ratios stay exact), and the loads are 1u/40u. A slow ramp of
  the comparator alone then lagged 1.2 mV at the inputs in place of 2.5 mV; detect at tt gave 1.0776 V.
  About 2.4 mV of the trip at the rail is still this lag at the benches' ramp rate; the comparator's
  static offset is -0.16 mV at its inputs at tt (compdc).

## bod_comp (two-stage redesign): RST_N chattered at the trip with the pair switched at its source
- Symptom: a separate run of the detect deck at tt with the waveforms written out (schematic, pair sources
  joined and switched to VSS by one NMOS): RST_N fell at 220.71 us, rose at 220.82 us, and fell and rose
  twice more before it stayed low at VCORE = 1.0784 V. COMP sat at 1.29 V, bod_out's inverter
  threshold, and moved by only 10 mV.
- Cause: the first cut's relaxation loop, now with its mechanism seen. With the switch open, the pair's
  common source floated to 0.41 V. When HYST closed it, the sources and the channels of the long pair
  devices fell by 0.41 V and drew charge through their gate capacitance from their gates: node A (gate
  of the larger half) fell 23 mV and node B 16 mV, so A - B went from +3.5 mV to -2.9 mV, the wrong sign
  for about 1 us. COMP rose 10 mV, which at the inverter threshold was enough to raise OK and drop HYST.
- Fix: one switch per half at the drain end; the pair's sources stay at VSS and their channels stay
  formed. Turn-on now shares charge between node B and the discharged drain node of the larger half,
  which moves A - B in the direction of the held decision (+3.3 mV to +16 mV within 2 ns in the same
  run). The pair is also unequal (1.05 and 0.5 times a load) with a gain product below 1, so it
  sets a ratio of load currents and cannot latch: its pull on B outweighs its pull on A at any state
  near the trip, and compdc shows no gap between upward and downward sweeps with HYST high. With the
  pair on, release needs load B at 2.05/1.5 of load A; removing it at release raises B more than A.
  Each edge of HYST therefore pushes OUT further the way it was already going. The same run gave
  one RST_N edge at each threshold. Switching HYST off still moves B down 4 mV more than A for about
  30 ns (the switches' charge on the smaller node B), with no visible effect on COMP.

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
  stand-alone run of bod_ref with the gate (10 ms ramp, separate runs at the three corners) put its threshold at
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
  with or without the aon_ok gate (265 s without it, a separate run of the same deck).
- Tried, each a full separate run of the bench's deck at tt, ss_cold and ff_hot: steps of at most 10 us (6 s
  for the first 2.5 ms at ff_hot), at most 5 us with a 10 us print step, 5 us, 10 us with trtol=7, and
  2 us with trtol=7. Each stopped on "timestep too small" at node PB at one corner at least, near a
  logic transition of the slow ramp (tt at 1.74 ms and 3.59 ms, ss_cold at 2.23 ms and 6.82 ms, ff_hot
  at 3.10 ms); 2 us with trtol=7 ran through at ff_hot only, in 1,630 s of CPU. A MOS capacitor in place
  of the reference's start-up MIM did not help either (separate runs, reverted).
- State: the bench keeps 2 us steps and the configuration's trtol=1 (met at tt and ss_cold in signoff sim runs) and
  has 60 minutes in signoff/guetrim.toml. Open: a bench that runs the slow ramp in minutes.

## collapse bench: its first time point past the 1.0 V crossing counted as "held"
- Symptom: the clean-clone CI run (commit 6db9363) gave core_collapse 0 at ss_cold: "worst RST_N - 0.1
  VAON while held 2.7 V", with RST_N at 3.0 V.
- Cause: a measurement fault, not the circuit's. The only point in breach (a separate run of the CI's deck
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
- Tried (separate runs of the CI's deck at tt): trtol=7, and chgtol=1e-15, both stopped at the same point;
  steps of at most 0.5 us ran through (k = 33, DONE, code held, released, trip 1.07996 V).
- Fix: steps of at most 0.5 us. `signoff sim signoff/guetrim.toml trimsearch` at tt, ss_cold and ff_hot
  (schematic) then ran through: trip 1.07996, 1.0796 and 1.0789 V, k = 33, 33 and 34, DONE set, code
  held and released at each; the clean-clone CI run of commit c409161 gave the same at all three.

## Array-alone ladder bench: no operating point at ss_cold
- Symptom: the first form of benches/array.sp (a DC sweep of the code, then 64 operating points) ran
  at tt in 39 s, but at ss_cold 8 of 20 mismatch samples stopped ("Transient op failed, timestep too
  small", trouble with node LIN), and sample 1 "converged" through ngspice's transient-op fallback to
  LIN = 0.49 V with 0.3 nA of the 100 nA leaving the array (`signoff sim ... ladder --corner ss_cold
  --samples 20`, schematic).
- Cause: gmin and source stepping fail on the 22-device stacks in weak inversion (singular matrix at
  the PSP models' internal nodes with gmin = 1e-15); a nodeset on LIN, Sparse in place of KLU, itl1 of
  1000 and gmin = 1e-14 each failed the same way on sample 2 (separate runs of its deck).
- Fix: each code is the end of a transient with Gear steps of up to 100 us, 500 us a code; the gate
  line's own time constant is near 10 us, so the steps act as a damped Newton solve. The 20 samples at
  ss_cold then ran in 11 CPU-minutes with DNL 0.116 to 0.280 LSB and a current balance of 0.0003 %.
  The bench's balance row (ladder_balance) refuses a state like sample 1's.

## trim and trimrange: CPU time (R21)
- Symptom: trim took 4.4 CPU-minutes a run (58 runs in CI) and trimrange 19 minutes at tt (`signoff
  sim`, schematic), most of CI's time.
- Tried: (1) trim from an operating point instead of a power-up: the whole circuit's operating point
  failed through gmin and source stepping at tt (a separate run), so no. (2) trim's settling cut from 0.8 ms
  to 0.35 ms: the tap still drifted 0.41 mV in 100 us at ss_cold (the script's limit is 0.3 mV) and
  the run saved only 35 s, since the settling runs on long steps and the code changes and windows take
  the time. (3) trimrange's code changes as 1 us ramps of PWL sources (one breakpoint a change) in
  place of steps of DC values: no saving at tt (19 minutes). (4) trtol = 7 in the two decks in place
  of the configuration's 1: trim at ss_cold, 0 C, 3.0 V took 3.3 minutes in place of 4.4 with the same
  code and a trip 0.001 mV apart; trimrange's first six codes at tt took 87 s in place of 135 s with
  trips within 0.1 mV, and the whole bench took 12.5 minutes at ss_cold and 11.5 at ff_hot. (A separate run
  with chgtol = 1e-14 as well stopped on "timestep too small" at PB during the power-up.)
- State: trtol = 7 is kept in trim; trimrange went back to the configuration's 1 (its entry below). A
  code change of the whole circuit still costs some 15 s of CPU, so trimrange stays the longest run of CI.
  The clean-clone CI run of commit 2b0be2e took 56 minutes: 23,957 s of guetrim runs, of which trim's 58
  runs (40 of them the locked rows' mismatch samples at tt) take 10,000 s, the ladder bench's 60 5,524 s
  and trimrange 3,874 s; 30 minutes on eight cores holds 14,400 s (signoff/pending: bench_budget).
- Tried next: (5) trim's largest time step raised from 0.5 to 2 us, on a copy of the CI run's deck at
  tt, 0 C, 3.0 V, one run alone on the machine. It took 78 s in place of 95 s with the same code and
  trip (1.077656 against 1.077655 V), but a search trial's DET average over its last 2 us then held
  no time point ("out of interval"), so the step stays at 0.5 us. The same deck took 176 s in CI,
  where eight runs share the machine: each run is about half as fast when all eight cores are busy, so
  the sum of run times overstates the single-run cost by that factor and CI cannot gain from more
  parallel runs.

## bod_ladder_array layout: Metal2 area and space errors in the first drawing
- Symptom: the first `signoff run signoff/ladder.toml --only drc,lvs` found two M2.d (Metal2 area below
  0.144 um2) and one M2.b (Metal2 space below 0.21 um) in the channel below the NMOS columns.
- Cause: the layout script gave the NMOS columns' lower channel and the upper PMOS row's channel one name,
  so the foot nets F5 to FT were listed twice in it. The PMOS source stubs then climbed to the NMOS's foot
  tracks, where they met the NMOS stubs coming down, and the joiner of a net listed twice in one channel
  was a lone 0.3 um square.
- Fix: two channels (B1 for the NMOS feet, B2 for the PMOS row below), joined net by net right of the
  array. DRC then found nothing.

## bod_ladder_array layout: LVS refused the schematic's wire loads
- Symptom: the same run failed lvs with "the schematic holds ideal elements": XC1, XC2, XC3.
- Cause: the array's estimated wire loads (cparasitic on LIN, OUT and DUMP) can't be drawn.
- Fix: removed from xschem/bod_ladder_array.sch; the extracted netlist now carries the wiring
  (1,412 fF in all, 647 fF of it from LIN to VSS).

## detect bench on the extracted array: "Timestep too small" at node PB during the always-on ramp
- Symptom: `signoff sim signoff/guetrim.toml detect --corner tt --samples 0` with the array's layout key
  stopped at 5.77 us (VAON still ramping) with "Timestep too small ... trouble with node xdut.pb"; no trip
  or hysteresis. The same bench on the schematic (`--schematic`, without the estimated loads) gave trip
  1.0813 V and hysteresis 30.56 mV. After the reference's re-arming start-up went in, the same run (and
  refzero, and all ten mismatch samples of detect) stopped at 16.34 us, while VCORE ramps through the pin
  shifters' thresholds, on node xdut.pb, vaon or xdut.xref.xcs.1.
- Cause: KLU, with the extracted array's coupling capacitors. Separate runs of signoff's tt deck to the
  end: with KLU, the run stopped at 16.34 us with pivtol at 1e-18, 1e-15 or ngspice's default, and with
  pivrel at 1e-6; it also stopped with the extracted capacitors below 1e-17 F left out, and ran through
  (in 91 and 109 s of CPU) with those below 1e-16 F left out or with every coupling capacitor moved to
  VSS. With Sparse (KLU left out of the options) it ran through in 67 s: trip 1.0778 V, hysteresis
  29.47 mV, against 1.0776 V and 29.63 mV on the schematic with KLU (62 s; 77 s with Sparse).
- Fix: signoff/guetrim.toml's options without KLU; the extracted capacitors stay as Magic gives them.
  The whole-circuit runs take about a quarter more CPU. signoff/ladder.toml keeps KLU: the array alone
  runs through with it (51 s for sample 1 at tt, 69 s with Sparse).

## array bench on the extracted array: some samples stop at the initial time point
- Symptom: `signoff sim signoff/ladder.toml array --corner tt` (20 fixed-seed samples, extracted) gave
  a figure for 18 samples; samples 16 and 17 stopped on "Timestep too small; initial timepoint: trouble
  with node xarr.s4_8". With KLU left out of the options, 6 of the 20 stopped the same way (sample 2
  among them, which had run with KLU).
- Cause, first part: the bench's start. It started with uic, LIN at 2.3 V and every other node at 0 V,
  so the first time point had to jump every chain node at once. Fix: it starts from rest, VAON, the
  current into LIN and OUT ramping from 0 in 20 us, with no .ic, so the first time point is the trivial
  all-zero state. Separate runs of that start with KLU ran over all 64 codes for samples 1, 16 and 17
  (extracted, tt): DNL 0.3356, 0.1930 and 0.0735 LSB, sample 1 the same as with the uic start, about
  45 s of CPU each.
- Symptom, again: with that start, `signoff sim signoff/guetrim.toml ladder --corner tt` (20 samples,
  extracted, KLU) stopped on 6 of 20 samples at 77 us, node xarr.s4_8.
- Cause, second part: the layout. The PMOS dummy pairs at the row ends were tied to VSS in the LIN
  well, and Magic's extraction gives the whole p-type diffusion area of a node (here every substrate
  tie of VSS: 1,074 um2, 1.10 mm of edge) to one device terminal of that type on the node, the source
  of one dummy: a junction from VSS to the LIN well of that size, which no drawn diode has. A copy of
  sample 1's deck with that junction set to one dummy's own area ran through (49 s); with Sparse and the
  junction as extracted, it stopped at the same 77 us.
- Fix: the PMOS dummies are tied to their well (LIN): no bias on their junctions, and no PMOS diffusion
  on VSS. The extraction now gives the VSS ties' area to an NMOS dummy with every terminal on VSS, and
  the LIN ties' to a PMOS dummy with every terminal on LIN, where neither carries current. DRC and LVS
  still pass (`signoff run signoff/ladder.toml --only drc,lvs,pex`); sample 1 ran through with KLU
  (51 s) and with Sparse (69 s).
- Symptom, third time: `signoff sim signoff/ladder.toml array --corner tt` (20 samples, extracted, new
  layout) still stopped on 5 samples (5, 6, 10, 14, 18) and `signoff sim signoff/guetrim.toml ladder
  --corner tt` on 3, at 61 to 75 us, while LIN charged through 0.3 to 0.4 V.
- Cause, third part: the bench's steps of up to 100 us. Copies of the decks of samples 5 and 6 stopped
  at the same time with steps of up to 25 us, and ran through with steps of up to 10 us (69 s each on
  a loaded machine; balance 0.0004 %).
- Fix: steps of at most 10 us in benches/array.sp.

## refloop: no operating point at ss, 3.0 V, 0 C (crossing run)
- Symptom: `make crossings` gave no loop gain for refloop at x_ss_3v0_0c: gmin and source stepping and
  the transient fallback all failed (singular matrix at x2.nr9 and x2.nr12).
- Cause: the bench's start-up hint (.nodeset) was given only to the closed-loop copy x0; the copies x1
  and x2, whose NB is forced from x0's, were left to find PB and NC on their own.
- Fix: the same hints on all three copies. refloop then gave 0.431 at x_ss_3v0_0c, and the same figures
  as before at tt, ss_cold, ff_hot and the other four crossing corners (0.413 to 0.437).

## bod_ref: the reference stayed dead when knocked to zero with VAON steady (R14)
- Symptom: the design review of the first cut (R14): with the loop forced to zero and VAON steady,
  bod_ref stayed dead (65 pA after 30 ms at tt), and RST_N stayed high, because ref_ok was a power-up latch read from fA mirror currents.
- Cause: the only start-up was the MIM capacitor CS, which lifts X on a VAON edge alone; ref_ok's pull-up was
  the leakage of an off PMOS, with a 110 fF MOS capacitor on its node.
- Fix: a chain of three PMOS diodes and a PMOS gated by NC feeds X from VAON, so X rises whenever the loop is
  dead; the running loop holds NC near 1.2 V and starves the chain (under 0.1 nA at tt, 5 nA at ff_hot, separate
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
- Symptom: the design review of the first cut (R19): with VCORE valid and VAON ramping, RST_N released
  at 1.83 V (tt) and 2.05 V (ss_cold), while the ladder's IR source needs more headroom.
- Measured (separate runs of a VAON step sweep with TRIM_EN high, COMP read directly, schematic): the code-32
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

## trimrange bench: the 5 mV step did not clear the comparator's lag at res bcs, 0 C (crossing run)
- Symptom: `make crossings` gave trim_monotonic -5 mV at x_ss_rcbcs_0c (up 70.208 mV, down 60.415 mV):
  after each code change DET never rose again within its 40 us, so each code's trip was taken as its
  window's start. At x_ff_rcbcs_0c DET did not rise even at code 0 after the fine pass.
- Cause: the bench's plan (a window 2 LSB, 5 mV, above the last trip) leaves the comparator some 7.5 mV
  of overdrive at the new code, and at res bcs and 0 C its lag behind the 0.5 mV/us ramp reaches 10 mV
  of VCORE (about 5 mV at tt); compdc at both corners shows no static hysteresis (falling -0.12 and
  -0.10 mV at the inputs), so the lag is the comparator's speed at its nA bias, not a fault of the
  circuit. A separate run at tt with the 5 mV step read steps of 5 mV a code (the step itself), not
  the 2.5 mV the 25 mV step reads there.
- Fix: each window starts 25 mV (about 11 LSB) above the last trip, which gives the ramp 50 us, several
  of the comparator's time constants, before the trip, so the lag is the same at every code and cancels
  in the rows. tests/benches.test (trimrange-lag) runs the deck on the stand-in with a slow comparator.
- Symptom, again: with the 25 mV step, `signoff sim` of trimrange stopped on "timestep too small" at node
  xdut.pb at tt (317 us), x_ss_rcbcs_0c (377 us) and x_ff_rcbcs_0c (212 us), each where DET switched.
- Cause: the deck's trtol=7 (taken in the first cut for CI's time). Separate runs of the same decks:
  with trtol=7, VCORE's rise moved after the code edge stopped at tt (205 us), its rise over 5 us at tt
  (1.23 ms), x_ss_rcbcs_0c (512 us) and x_ff_rcbcs_0c (334 us), steps of at most 0.5 us at tt (1.33 ms)
  and x_ff_rcbcs_0c (118 us); itl4=100 stopped at the same 212 us; with trtol=1 tt ran
  through ten codes with trips within 15 uV of the others' and x_ff_rcbcs_0c ran on past its stops.
- Fix: the deck keeps the configuration's trtol=1. Run time, three runs side by side on commit c968b62:
  17.3 minutes at x_ss_rcbcs_0c, 17.6 at x_ff_rcbcs_0c, 18.2 at tt (all 64 codes; at tt up 82.074 mV,
  down 79.52 mV, smallest step 2.478 mV).

## bod_out: RST_N pulsed high at the end of a 10 us VAON ramp with VREF at 0 V (clean-clone CI run)
- Symptom: the CI run of commit d9222a4 failed vref_zero and vref_late at tt and ss_cold: with VREF and
  the core rail at 0 V, RST_N rose to 2.9 V for about a microsecond at 8.9 us (tt; 12.1 us at ss_cold).
- Cause: vref_ok's node V is charged only by its pull-up, a quarter of the bias chain's nA current, so
  on a 10 us ramp V trailed VAON (0.71 V at 8.9 us, tt) while aon_ok had already released; for that
  instant vref_ok read VREF as present. A separate run of the tt deck with V, vref_ok, aon_ok and ok
  saved showed the order. The vref bench had not been run since vref_ok took its chain pull-up (R17).
- Fix: a MOS capacitor from V to VAON (MCV, PMOS 10u/5u, about 110 fF, as aon_ok's MCA), so V follows
  the ramp and starts high. `signoff sim signoff/guetrim.toml vref` at tt and ss_cold: vref_zero 1 and
  vref_late 1 at both (RST_N up 0.02 us after VREF arrives at tt, 0.67 us at ss_cold); coreup at ss_cold
  released at VAON = 2.7744 V. The capacitor slows V: vrefth at tt read 0.3505 V falling and 0.3577 V
  rising (under 1 mV apart before), inside the row's 0.2 to 0.45 V. A later reading of the schematic
  added the estimated load of MCV's n-well on V (CW6, 30 fF), and the same for MCA on AONB (CW7) and
  MCL1 on LSB (CW8), which the MOS model leaves out; the CI run of commit 2b0be2e met every row with
  them (vref_threshold at most 0.35933 V, coreup_aon_margin at least 0.08397 V).

## coreup bench: no operating point at ss_cold on the extracted array (clean-clone CI run)
- Symptom: the CI run of commit d9222a4 gave no coreup figure at ss_cold: "Transient op failed, timestep
  too small" after gmin and source stepping failed (singular matrix at the divider's nodes).
- Cause: each run's first point had VAON at 0 V and the core rail at 1.2 V: the divider, the ladder's
  pin inverters and the extracted array powered from one side with every VAON node floating. An `op`
  of the same deck solved at once with the core rail at 0 V and failed with it at 1.2 V.
- Fix: the core rail rises to 1.2 V in the bench's first 1 us, while VAON is below 0.35 V and nothing
  runs; the bench's subject (VAON ramps with the core rail valid) is unchanged. `signoff sim
  signoff/guetrim.toml coreup --corner ss_cold`: all three rows met, aon_margin 0.3556 V.

## ladder bench: three of twenty samples stopped at ss_cold (clean-clone CI run)
- Symptom: the CI run of commit d9222a4 lost samples 1, 8 and 14 of the ladder bench at ss_cold:
  "Timestep too small" at xarr.s4_8, 63 to 73 us, while LIN charged (the array-alone bench with
  Sparse, as every run of signoff/guetrim.toml).
- Cause: the bench's steps of up to 10 us, the same failure as at tt with 25 us (its entry above). With
  KLU the three stopped at the same points; with steps of at most 5 us samples 1 and 8 ran through (64
  and 74 s), and with 2 us sample 1 did (120 s).
- Fix: steps of at most 5 us in benches/array.sp (both configurations use the deck). `signoff sim
  signoff/guetrim.toml ladder --corner ss_cold` then gave all 20 samples (DNL at most 0.3488 LSB), and
  the next CI run all 60.

## refzero bench: "timestep too small" at RST_N's release at ss_cold (clean-clone CI run)
- Symptom: the CI run of commit d9222a4 gave no refzero figure at ss_cold: the run stopped at 394.4 us,
  where RST_N releases after the knock, on node xdut.xctl.ts0, and the deck then printed restart_ok = 0
  from the part it had. tt and ff_hot ran through.
- Cause: the step control at that edge. Separate runs of the ss_cold deck: with 2 fF or 20 fF of wire
  load on TS0 (the trim sink's switch node, which the knock drives to -0.36 V while NB is at 0 V) it
  stopped at the same instant (on xdut.dump with 20 fF); with gmin = 1e-13 also; with chgtol = 1e-15,
  or with steps of at most 0.1 us, it ran through, RST_N rising at 394.7 us.
- Fix: the deck sets chgtol = 1e-15 and prints no figure when its run stops before 600 us. `signoff
  sim signoff/guetrim.toml refzero` at tt, ss_cold and ff_hot: ref_zero_assert 1.0907, 6.1808 and
  0.4387 us, ref_zero_restart 1 at all three.

## model bench: the ladder block's 64 code changes overran the bench budget
- Symptom: the first ladder block of the model bench (bod_ref, bod_ladder_ctl and the extracted array, the
  code stepped on the control's T pins in binary order, 100 us a code) took 5.3 minutes at tt (a separate
  run of its deck), 2.8 minutes with trtol = 7; with trtol = 20 its power-up stopped on "timestep too
  small" at node PB. A DC sweep of the code from the settled state (the transient's nodes as .nodeset)
  did not converge: gmin and source stepping failed at every point.
- Cause: each code change flips the control's pin level shifters, latches on fF nodes: 150 to 350 time
  points a flipped shifter, against some 20 for the array's own settling.
- Fix: the codes in Gray order (one bit a step) and the array's switch gates driven from VAON-level
  sources through 10 kohm with 1 us edges, the levels that the shifters hold once settled; the control
  keeps IR, the sink, DUMP's clamp and TRIM_EN, and its own shifters, held at code 0, are checked against
  the drivers there. 45 s at tt with trtol = 7 (the same 64 currents within 0.01 pA as with the
  configuration's 1, and within 0.03 nA of the shifter-driven run).

## model bench: TRIM_EN's edge unsettles IR for some 300 us
- Symptom: in the ladder block, 80 us after TRIM_EN rose the sink read 51.14 nA (50.06 nA with TRIM_EN
  low) and the ladder's output 50.24 nA (49.98 nA), still moving 0.12 nA in 20 us.
- Cause: TRIM_EN's edge moves IR (to 103 nA at tt for a few us) and LIN's 20 pF take some 300 us to come
  back. Settled, the output is within 0.007 nA of its TRIM_EN-low value and the sink 0.784 nA higher
  (IR/128 is 0.781 nA).
- Fix: 400 us with TRIM_EN high before the sink is read, its drift checked as every code's.

## model bench: trtol = 7 stopped the whole circuit at fast events
- Symptom: with trtol = 7 the whole-circuit deck stopped on "timestep too small" at node xdut.pb where the
  core rail was raised 20 mV over a window's start together with a code change (make model-table, code 1
  to 2) and where it fell 100 mV in 5 us through the trip (a test of the window sought again from higher
  up). The bench's own three windows ran through at tt, ss_cold and ff_hot, 72 s against 110 s with the
  configuration's trtol = 1 at tt, with the same trips within 0.001 mV.
- Fix: the bench keeps trtol = 7 for its windows and runs a deck that stops on the step again with the
  configuration's trtol = 1; make model-table uses 1 from the start.

## trim_sar: DET stuck low passed as a trim at k = 63 (design review L1)
- Symptom: in Icarus, with DET held low (as VREF missing, a dead reference or VAON too low make it), the
  search ended at k = 63 with DONE high and FAIL low, a code some 58 mV too low for a centred die.
- Cause: the verify step checked only that DET was low at the kept code, which k = 63 always passes.
- Fix: a two-sided verify. k + 1 must read DET high, the logic steps up while it reads low, and k = 63
  still reading low ends with FAIL. logic_bench holds the case.

## trim_sar: the settling wait was shorter than the detector's decision at half an LSB (design review L4)
- Symptom: with the two-sided verify, trimsearch at tt kept k = 33 while the trim bench kept k = 32. In a
  run of the trimsearch deck, DET at k = 33 rose 47.7 us after the step from 32, later than the logic's
  sample 39 us after the change.
- Cause: a small overdrive. compdc times the comparator alone at 23 to 25 us for 0.6 mV past its
  threshold at tt, ss_cold and ff_hot (up to 30.8 us at the crossing corners), and the ladder's
  settling after the code change adds to it in the whole circuit.
- Fix: WAIT = 100 cycles, so DET is sampled 99 us after a change. trimsearch and trim then keep k = 32
  at tt (`signoff sim` on the working tree after commit 0f5623b). compdc's decision time has a row.


## trimsearch bench: "timestep too small" at a code change at ss_cold (clean-clone CI run)
- Symptom: the clean-clone CI run of commit 5d2636a stopped trimsearch at ss_cold on "timestep too small"
  at 1.0151 ms, the code change at the end of the search's second trial, so main_corners, trim_done,
  trim_code_held and trim_release gave no value there. tt and ff_hot ran through.
- Cause: the longer wait and the clock running to the end move the search's edges, and one code change
  met the step control's collapse on fF nodes at the configuration's chgtol of 1e-16, as refzero's did.
- Fix: chgtol = 1e-15 in the deck. A copy of the failing run's deck with it ran through at ss_cold and
  kept k = 33 with a trip of 1.0767 V. A copy with xtrtol = 1 gave no figures, and copies with
  100 ns logic edges or a 0.2 us largest step were stopped before they had finished.

## vref_ok: an open VREF pin kept the detector released (design review R24)
- Symptom: with VREF driven through 10 kohm and the driver then let go, 1 pF left on the pin, RST_N was
  still at 3.3 V 1 ms later at tt. A pin left anywhere between about 0.36 and 0.6 V moves the trip down
  with RST_N released.
- Cause: VREF reaches only gates (the comparator's M2 and vref_ok's MVN), so an open pin holds its
  charge.
- Fix: MVS1 to MVS10 in bod_out sink about IU/50 from VREF. In vrefopen (100 pA of pad leakage working
  against the sink) RST_N asserts 334 to 567 us after the driver is let go at the three corners, and the
  sink moves the trip by 14 to 24 uV while VREF is driven (rows vref_open and vref_sink_shift).

## vrefth bench: DC sweeps gave no figure on mismatch samples at ss_cold
- Symptom: the first DC version of vrefth, a sweep down and a sweep up each from its own operating
  point, printed nothing on 4 of 10 samples at ss_cold. ngspice ended with "Transient op failed,
  timestep too small" and "trouble with node pb".
- Cause: a sweep's first point, or a point near the threshold where Newton did not converge from the
  point before, fell back through gmin and source stepping to a transient operating point, which did
  not bring bod_ref up at ss_cold.
- Fix: one sweep that takes VREF down and back up (a bench B source on the sweep variable), so a single
  operating point is solved, and itl1 = itl2 = 500 in the deck. All 30 runs (10 samples at each of three
  corners) then ran through in 5 to 7 s each.

## bod_comp: the hysteresis filled its window over temperature and mismatch (R25)
- Symptom: read statically, the pair's hysteresis was 23.7, 25.7 and 29.0 mV at the rail at ss_cold,
  tt and ff_hot (compdc, `signoff sim`, schematic), and 21.8 to 24.7 mV over 10 samples at ss_cold in
  the review's run. A 5 mV margin at both ends of 20 to 40 mV leaves a 10 mV window.
- Cause: the pair's hysteresis is n UT times the logarithm of a current ratio. It hardly moves with
  process or supply but rises by some 22 % from 0 to 70 C, and its mismatch at the rail is about 1 mV
  sigma.
- Tried: DC sweeps of bod_comp with bod_ref alone (the compdc sweeps in scratch decks), at the three
  processes, 0, 27 and 70 C, 3.0 and 3.6 V, and 10 fixed-seed samples at the coldest and hottest
  points. (1) MXB widened until the middle of the spread sat at 30 mV: the samples spanned 25.1 to
  34.7 mV, inside 25 to 35 by 0.1 and 0.3 mV. (2) Loads, pair and second stage doubled or quadrupled
  in area: the samples' sigma fell by a fifth at most, and the second stage's current rose with its
  mirrors.
- Fix: most of the hysteresis now comes from a sink of IU/4 switched onto INP while HYST is high. The
  tap's source is the divider's rhigh, so the sink's drop is nearly flat over temperature. A sink of
  IU/4 with MXB at 0.66/40 um gave the flattest spread (27.1 to 30.5 mV at the three corners in the same
  scratch sweeps) but failed at power-up (next entry). With MXB at 0.8/40 um and the sink at 0.7 IU/4,
  the nominal points spanned 28.6 (tt, 0 C) to 32.3 mV (tt, 70 C) and the samples at tt 27.0 to
  35.5 mV before the sink was trimmed by 1 mV. compdc, now driving INP from the core rail through
  bod_div, gives 28.93, 29.20 and 28.92 mV at tt, ss_cold and ff_hot, and 27.34 to 32.00 mV (sigma
  1.52 mV) over its 10 samples at tt.

## bod_comp: RST_N rose during a 10 us VAON ramp at ff_hot with the smaller pair
- Symptom: with MXB at 0.66/40 um and the sink at IU/4, powerup_fast and collapse at ff_hot printed
  `reset_ok` and `collapse_ok` 0: RST_N rose at 7.4 us, VAON at 2.66 V and VCORE at 0 V (`signoff sim`,
  schematic blocks with the extracted array, with the old bod_comp swapped in the same deck: 1).
- Cause: while the reference and the input stage come up, A and B sit close together and the second
  stage's PMOS mirror lags, so COMP stood at 2 V from 6 to 7.4 us. aon_ok turned true at 7.3 us and
  let it through. The wider pair (1.05/40 um) had pulled B down fast enough to hold COMP low.
- Fix: MXB at 0.8/40 um (0.8 passed, 0.66 failed, in the same deck) and the sink cut to 0.7 IU/4 to
  keep the total near 29 mV. powerup_fast and collapse then passed at ff_hot.

## Whole-circuit benches: ngspice's default trtol to shorten the power-up (CI time, R30)
- Symptom: every whole-circuit bench spends most of its time in the power-up. A 150 us power-up at tt
  took 3,624 time points and 67 s alone, 3,400 of the points in the first 30 us, at 4.8 ms an
  iteration, 73 % of it in the devices' load (a scratch copy of the delay deck with `rusage all`).
- Tried: trtol = 7 (ngspice's default) in place of the configuration's 1: the same power-up took
  1,940 points and 26 s. Set in delay, iq, vref, refzero, vrefopen, powerup_fast, powerup_slow and
  collapse, the figures stayed within 0.1 us (delay) and 0.01 % (iq), but vref at ff_hot, refzero at
  ss_cold, vrefopen at ff_hot and, after a change to bod_comp, powerup_slow at ss_cold stopped on
  "timestep too small" at node PB at an edge of RST_N (`signoff sim`, one corner each). A ramp of VAON
  in 2 us in place of 10 us saved only a quarter. Setting `option trtol=1` at a stop and resuming did
  not change the step count, so the looser tolerance cannot be kept to the power-up alone.
- State: every bench keeps the configuration's trtol = 1.

## detect and trim: the hysteresis rows carried the comparator's lag twice (design review R25)
- Symptom: detect read the falling trip and the release on 0.1 mV/us ramps, so each edge lagged its
  static threshold by some 2 mV at the rail and hyst_mv read high (29.58 mV at tt, 32.72 mV at
  ff_hot in the CI run of commit 7a5a3d2).
- Cause: the comparator's decision time at small overdrive, met on both edges.
- Fix: static thresholds. A power-up transient leaves the detector settled, released at 1.100 V and
  asserted at 1.070 V, and its node voltages there start Newton (as nodesets) for DC sweeps of the
  core rail from each state. Each sweep follows its branch until the branch ends, where Newton finds
  no point of it, first in 1 mV steps, then in 0.1 mV steps from 2 mV before that end. `signoff
  sim signoff/guetrim.toml detect` (schematic blocks, extracted array): trip 1.07975, 1.07975 and
  1.07955 V, hysteresis 25.80, 23.80 and 29.10 mV at tt, ss_cold and ff_hot.

## Whole-circuit operating point from scratch: ngspice lands in another state
- Symptom: `op` of the whole detector at 1.100 V, code 32, tt: the iterated point, gmin stepping
  and source stepping failed, and the transient fallback (10 us) ended in 43 to 52 s on a point
  with RST_N low, the trim sink's switch nodes at 0.35 V instead of 3 mV and comparator nodes at
  -0.17 V. A DC sweep of VCORE from such a point went through the same fallback at every point
  (520 s for four points, then "timestep too small").
- Cause: the fallback starts from zero, and 10 us does not settle the nA loops (the ladder's LIN
  alone takes some 300 us), so it hands Newton a point far from the settled one.
- Fix: Newton from a settled transient's node voltages, given as nodesets, with gmin and source
  stepping and the fallback off: 16 iterations (0.75 s) at 1.100 V, and 17 at 70 C and 3.6 V and at
  0 C and 3.0 V from the same 27 C, 3.3 V state. A nodeset of some 50 key nodes (reference lines,
  ladder switch lines, RST_N's loop) written from the design's levels did not do: Newton left it
  for a point with TAP at 1.28 V and 9 uA from VAON. A snapshot taken 60 us into the power-up,
  still settling, did not converge either.

## A static trim search is out of reach here
- Symptom: Newton from the settled released state at code 32 (TRIM_EN low, 1.100 V) did not
  converge at code 48 with TRIM_EN high at 1.080 V, nor at code 32 at 1.070 V (below the trip):
  130 and 114 s of gmin and source stepping, then the transient fallback stopped on "timestep too
  small" (tt).
- Cause: a code change flips the control's pin level shifters, latches whose flip is a fold of the
  DC solution, and the trip is a fold of the whole detector. Newton does not cross a fold, and a DC
  continuation in the pin voltages would meet one at every flipped bit.
- Fix: the search stays a transient, each DET read after the logic's wait as trim_sar reads it.
  After the search the same transient puts the kept code on the pins with TRIM_EN low and takes the
  released and asserted snapshots at 27 C and 3.3 V, and the trip and hysteresis at the point come
  from DC sweeps started from them, as detect's.

## Static sweeps: device probes empty after a reset
- Symptom: in a deck that switched between the released and the asserted nodesets by `alterparam`
  and `reset`, the probes of the reference's and IR's currents (`@n.xdut.xref.xm1.nsg13_hv_nmos[ids]`)
  printed NaN, or only at a sweep's first point.
- Fix: each sweep runs in an ngspice of its own with one state's nodesets, and prints the currents
  at every point.

## Static sweeps: Newton fails on the asserted branch near 1.070 V at ss_cold
- Symptom: at ss_cold the asserted branch's sweep stopped at 1.070 V, 1 mV or 0.1 mV steps, up
  from 1.060 V or from 1.070 V; down from 1.070 V and up from 1.075 V it ran on. The point converged
  as an `op` from the snapshot. gmin = 1e-13, KLU and itl2 = 200 did not help.
- Cause: not found. The branch does not end there (COMP is at its rail, 6.7 nV, and the branch
  continues from 1.075 V to its end at 1.1036 V).
- Fix: a sweep that stops with COMP still at its rail is started again at the point where it
  stopped, from the snapshot's nodesets, and a point where that start fails too is left out (at
  most eight times a sweep; the ss_cold run of detect took four, at 1.071 to 1.074 V). Steps of
  5 mV on the fine sweep's way to its window (to save points) failed at ss_cold from 1.080 V on,
  and no restart from the snapshot converged beyond 1.085 V, so that way is walked in 1 mV steps. A threshold is read only where COMP has left its rail at the branch's
  last point (below 0.9 VAON released, above 0.05 VAON asserted), so such a stop is never read as
  one.

## trim: a 10 us largest step in the search's transient
- Symptom: with the search's largest step raised from 0.5 to 10 us and DET read at the end of each
  wait, `signoff sim signoff/guetrim.toml trim --corner tt` stopped on "timestep too small" at node PB
  at 1.003 ms, the second trial's code change, at all six points (136 s for the six, two at a time).
- Cause: the code's step on the pins, taken with the step control at a 10 us step, and the
  comparator's slow decision near its threshold, which the looser steps follow less closely.
- State: the step stays at 0.5 us.

## model bench: no model trip at code 0 at ss_cold after the hysteresis sink
- Symptom: with IHYST in the model, `signoff sim signoff/guetrim.toml model --corner ss_cold` stopped on
  "no model trip at code 0": the model's bench printed "window k=0 released=0".
- Cause: the bench settled each code at 1.2 V. At ss_cold the model's release at code 0 lies some 34 mV
  above its trip of 1.168 V, at about 1.202 V, so the model held reset at 1.2 V.
- Fix: the whole circuit and the model settle each code at 1.2 V or 50 mV over its window's start,
  whichever is higher (1.223 V for code 0 at ss_cold). model_agreement was then met at tt, ss_cold and
  ff_hot (0.028, 0.032 and 0.017 mV).

## model bench: the ladder block's operating point is not its settled state (open)
- Symptom: an `op` of the model bench's ladder block at tt (code 0, tap at 0.5987 V) gave IR 112.69 nA and
  a sink of 63.86 nA, against 99.97 and 50.06 nA after the block's 800 us power-up. The same result came
  with abstol = 1e-15 and itl1 = itl2 = 500. A transient started from that operating point returned to
  99.97 nA within 600 us. A DC sweep over the 64 codes failed Newton at every point and fell back to
  gmin stepping, source stepping and a transient operating point, also with .nodeset on every node from
  the end of the power-up ("singular matrix: check nodes xref.nr1 and xref.nr4").
- Cause: not found. The operating point that ngspice finds is a DC solution that the transient leaves,
  so it is not the state the block settles to, and .nodeset from the settled state did not lead Newton
  there.
- Fix: none. The ladder block stays a transient, with its 80 us windows (with 40 us a current still moved
  0.27 nA in the last 20 us, against the bench's 0.05 nA).

## detect: the power-up stopped at the dip's edge at x_ss_3v0_0c (crossing run)
- Symptom: `make crossings` gave no detect figure at x_ss_3v0_0c: "the power-up is not asserted at
  its snapshot". The transient had stopped on "timestep too small" at node PB at 154.7 us, as RST_N
  fell on the dip to 1.040 V, and the snapshot was read from the stopped run. A copy of the deck with
  fewer saved nodes and no stop ran through, so the failure hangs on the step sequence.
- Cause: detect's power-up ran with trtol = 7, as trim's search does. The same looser step control
  stopped other benches at RST_N's edges (the entry on trtol above).
- Fix: detect's power-up keeps the configuration's trtol = 1, and the script fails at once on a
  transient that ngspice stopped early. trim's search keeps trtol = 7 and, when its transient stops on
  a time step, runs again with trtol = 1, as the model bench does.

## ladder bench: 64 transients of 500 us where one DC sweep serves (bench budget)
- Symptom: each run of benches/array.sp took about 100 s (97 s at tt, `signoff sim signoff/guetrim.toml
  ladder --corner tt --samples 0`, extracted array), for 60 runs in guetrim's CI and 20 in ladder's.
- Cause: each code was the end of a 500 us transient, chosen when the array's operating point failed at
  ss_cold (its entry above).
- Tried: a DC sweep of one bench source x that moves the switch lines in Gray order, the bit of each
  step over its middle half, the codes read at the integers (separate runs of copies of the deck). At tt,
  8 points a code took 9.6 s and gave the transient's currents within 2 pA. At ss_cold (samples 1 and 2),
  8 points a code sent 7 points through gmin and source stepping (79 and 98 s), 16 a code only the first
  (12 s). `optran 0 0 0 5u 1m 20u` before the sweep gave all zeros, and without the ramp the transient
  fallback stopped on "timestep too small". With 16 points a code as the bench, 3 of 20 samples at
  ss_cold (15, 17 and 18) failed source stepping at the first point, ngspice's transient fallback left
  LIN at 0.11 V, every later point at code 0 went the same way, and dnl.tcl refused the table.
- Fix: the sweep starts at x = -3 with a start-up aid, a conductance from LIN to 2.3 V that falls from
  1 mS to 1 pS by x = -1 and is exactly zero from there, and code 0 is solved sixteen more times before it
  is read. The deck reads the code from the switch lines, measures the current into LIN with a 0 V source
  and writes no row when the sweep stops short; dnl.tcl prints LIN and the input current. `signoff sim
  signoff/guetrim.toml ladder --samples 20` at tt, ss_cold and ff_hot: all 60 samples met, DNL at most
  0.3356, 0.3488 and 0.3116 LSB (the transient bench's worst at ss_cold was 0.3488), balance at most
  0.0023 %. A nominal run alone takes 7 s at tt and ff_hot and 15 s at ss_cold.

## array bench: KLU met a singular matrix in the DC sweep
- Symptom: `signoff sim signoff/ladder.toml array --corner tt --samples 20` with the configuration's KLU:
  6 of the first 18 samples went through gmin stepping ("singular matrix: check node
  n.xarr.x158.nsg13_hv_pmos#GP") into ngspice's transient fallback, and sample 13 ran 6.8 minutes before
  the run was stopped.
- Cause: KLU on the DC solve at a steering PMOS's internal gate node; Sparse solves the same decks.
- Fix: signoff/ladder.toml uses Sparse, as signoff/guetrim.toml does. All 20 samples met (DNL at most
  0.3356 LSB), some 6.5 s a sample.

## trimrange bench: the whole circuit's trips as DC sweeps (not kept)
- Symptom: trimrange takes 1,434 s at tt (the clean-clone CI run of commit 7a5a3d2), 64 code changes of
  the whole circuit in one transient, where the bench budget allows 3 minutes.
- Tried, on copies of the tt deck (schematic blocks, extracted array, the configuration's options), code
  0, TRIM_EN high, VCORE 1.2 V:
  (1) `op` from rest: gmin and source stepping failed, and the transient fallback gave LIN 2.01 V
  against 2.23 V settled, with DET low (60 s). With `.option rshunt=1e15` every node came out nan
  (2.5 minutes); with bench conductances holding PB, NB and LIN near their levels the transient fallback
  stopped on "timestep too small" at xdut.pb (2.2 minutes).
  (2) A power-up transient of 80 us from rest (uic, 45 s), its node voltages written by `wrnodev` and
  loaded as nodesets into a copy of the deck: the copy's `op` converged at once to the settled state
  (LIN 2.2326 V, TAP 0.62025 V, DET high, 0.51 uA from VAON), in under a second.
  (3) From there, DC sweeps of VCORE at code 0: at 0.5 mV a point no point failed, both ways (401 points
  in 4 s), and COMP crossed VAON/2 at 1.16322 V and DET its half level at 1.16326 V both ways, so the trip
  carries no lag and no hysteresis. At 1 mV and at 0.25 mV a point some points went through gmin
  stepping; at 0.1 and 0.05 mV points at COMP's edge went through the whole fallback chain (66 s), or
  stopped the sweep on "timestep too small".
  (4) A code change inside a DC sweep (bit 5, code 0 to 32, at VCORE 1.26 V): Newton failed at the level
  shifter's flip with the T pin moved in one step or in five, and ngspice's fallbacks then reported
  convergence to a state that is no solution (D5 and DB5 both near 0 V, LIN 3 mV, a bench node 1.0 V
  where its equation gives 0.4 V). A bench conductance of up to 0.1 mS pulling D5 and DB5 to the new
  code's levels while the bit moved did not help (five fallback chains, stopped after 5 minutes).
- Cause: the flip of a latch-type level shifter is a fold of the DC solution, which Newton does not cross
  from the old branch, and after a failed point ngspice's fallbacks start from rest and can end in a
  state that is not a solution. COMP's edge does the same at some step sizes.
- State: trimrange keeps its transient walk, with R28 repaired (next entry). A form still to try: each
  code change as a short transient from the last DC state, its node voltages written again as nodesets,
  then a DC window of 0.5 mV points both ways; at the measured costs that is some 7 s a code, over the
  3 minutes at tt.

## trimrange bench: a window without a crossing gave a trip (R28)
- Symptom: when DET did not rise within 40 us of a code change, the code's trip was set to the window's
  start and up_mv, down_mv and min_step_mv were still printed; when DET did not fall, the failed measure
  kept the last code's trip.
- Fix: a window where DET does not rise, or does not fall before the run ends, stops the walk with a
  message naming the code, and the deck prints no figure. tests/benches.test runs the deck on the
  stand-in with a step 15 LSB up at code 41 (DET never rises in its window) and 80 LSB down (the trip
  below the ramp's 0.9 V end): neither prints a range figure, and the deck before the fix printed them.
  `signoff sim signoff/guetrim.toml trimrange` (schematic blocks, extracted array), each run one
  process: tt up 82.073 mV, down 79.522 mV, smallest step 2.479 mV (1,040 s, as before the fix); ss_cold
  90.511, 87.696 and 2.729 mV; ff_hot 70.432, 68.228 and 2.138 mV (some 1,000 s each, side by side).

## refstart: the operating point landed on the zero state at x_ss_rcbcs_0c (crossing run)
- Symptom: `make crossings` printed iref_ratio 0 at x_ss_rcbcs_0c. The bench's first `op` (with its
  nodeset hint on PB, NB and NC) gave the reference's zero state (86 fA in the PMOS copy), while both
  ramps started the reference (53.4 nA at the end of the 10 ms ramp) and the op at 3.0 V that followed
  found the running state. The bench printed 0, as it does for an op that is not the running state.
- Tried: `optran 0 0 0 50n 200u 100u` and `optran 0 0 0 50n 200u 0` before the op, on a copy of the
  run's deck: every op then gave zero (the ramp's zeros, as the tool notes describe, and a fallback
  that did not start the reference from a step).
- Cause: with PB, NB and NC hinted, Newton failed, gmin and source stepping failed, and ngspice's
  transient fallback, which evaluates the supply's ramp at its start, returned the all-zero state (the
  supply at 0 V) as converged.
- Fix: the hint names every node of the loop (PB, NB, NC, ND, NS and the start-up node X). Newton then
  converged at once to 53.375 nA, the 10 ms ramp's final current, and refstart met ref_startup at tt,
  ss_cold, ff_hot and the five crossing corners. The planted fault ref_startup_open is still caught
  (iref_ratio 6e-6 at tt on a patched copy).
