# guetrim datasheet

guetrim is a brown-out detector hard macro on IHP SG13G2. It runs from the always-on rail VAON (3.0 to
3.6 V), watches the 1.2 V core rail VCORE of an application processor, and asserts RST_N (low) when
VCORE falls below 1.080 V. The trip is trimmed on the production tester with a six-bit code, which a
six-bit M-2M ladder turns into a current at the sense divider's tap. The macro draws about 0.5 uA from
VAON at typical.

The analog blocks are all on VAON: a beta-multiplier current reference, an rhigh divider on VCORE, the
ladder with its control, a two-stage comparator whose hysteresis (a positive-feedback pair and a sink
from the tap) is switched in while reset is asserted, and an output stage that holds reset until the
reference has started, VREF is present and VAON is high enough. The
trim logic (trim_top, with the search trim_sar) is synthesised logic on VCORE.

## Pins

Macro (spice/guetrim.spice):

| pin | rail | direction | function |
|---|---|---|---|
| VAON | | supply | always-on rail, 3.0 to 3.6 V |
| VCORE | | input | the watched core rail, 1.2 V; also supplies the pin inputs and DET |
| VSS | | ground | |
| VREF | | input | 0.6 V threshold, through 10 kohm or less; the macro sinks about 1 nA from it |
| T5..T0 | VCORE | input | trim code in the pins' format T = k xor 100000b; pins at zero give k = 32 |
| TRIM_EN | VCORE | input | trim mode: holds RST_N asserted, turns the hysteresis off, adds IR/128 to the sink |
| RST_N | VAON | output | reset, low = asserted; drives 1 pF |
| DET | VCORE | output | the comparator's decision (high = VCORE above the trip), for the trim logic |

Trim logic (rtl/trim_top.sv, on VCORE):

| pin | direction | function |
|---|---|---|
| CLK | input | 1 MHz |
| TRIM_RST_N | input | asynchronous reset of the search, low = reset; the only reset of the logic |
| TRIM_EN | input | starts the search on its rising edge, abandons it when low before DONE, and selects the search's code for T |
| DET | input | from the macro |
| CODE_PIN[5:0] | input | the trimmed code from your fuse shadow, in the pins' format |
| T[5:0] | output | to the macro's T5..T0: CODE while TRIM_EN is high, CODE_PIN otherwise |
| CODE[5:0] | output | the search's result, in the pins' format |
| DONE | output | the search and its verify step have ended |
| FAIL | output | the search kept no code (CODE is then k = 0 or k = 63, see the trim procedure) |

## Normal operation

The falling trip is

    VCORE = VREF (Rt + Rb)/Rb - IR (k/64 - 1/2) Rt

with Rt/Rb = 0.8, Rt = 1.5 Mohm and IR = 100 nA, so k = 32 gives 1.080 V. A higher code gives a lower
trip, 2.34 mV a code by the equation (the measured steps are in the characteristics below). While
reset is asserted and TRIM_EN is low, the comparator's positive-feedback pair and a small sink out of
the divider's tap raise the release threshold by the hysteresis. Neither moves the falling trip.

RST_N is released only when VCORE is above the trip, the reference has started, VREF is present and
VAON is above the level at which the trip holds. On a slow VAON ramp with VCORE already up, RST_N
releases at 2.48 V at tt, 2.78 V at ss_cold and 2.11 V at ff_hot (coreup, clean-clone CI run of commit
34bc8ce, schematic blocks with the extracted ladder array). These levels lie below VAON's 3.0 V
minimum, and at tt and ff_hot below the 2.55 V to which the power-on reset must hold reset, so when
VCORE is up first RST_N is released before VAON is valid. The power-on reset that holds it is not
built yet.

Outside trim, hold the trimmed code on T5..T0 from your fuse shadow. RST_N must not reset the fuse
shadow, because the pins must keep the trimmed code through a brown-out. The pins may read zero (code
32) only from a VCORE power-on or brown-out reset of the shadow until the shadow is loaded from the
fuses (see the rules of use). The detector then releases at the code-32 threshold, at most about
1.13 V.

## Trim procedure

1. Hold TRIM_RST_N and TRIM_EN low.
2. Force VCORE to 1.080 V and let it settle for 0.8 ms with CLK running, so that the logic is powered
   before it is reset and the ladder's gate line has charged.
3. Release TRIM_RST_N.
4. Raise TRIM_EN and keep it high until step 8. The logic searches the six bits of k, most
   significant first, waiting 101 clock cycles at each, and then verifies the kept code from both sides.
5. Wait for DONE with a timeout of 14 ms, the longest search (table below). If DONE has not risen by
   then, reject the die. Read CODE and FAIL, and reject the die if FAIL is high.
6. Program the fuses with CODE.
7. Reload your fuse shadow from the fuses and check that CODE_PIN equals CODE. Reject the die if it
   does not.
8. Lower TRIM_EN and raise VCORE to 1.2 V.

The verify step first reads DET at the kept code k and steps down one code at a time while DET is high,
saturating at k = 0. Once DET is low, it reads DET at k + 1, which must be high, and steps up one code
at a time while DET is low. The code kept is therefore the highest k with DET low whose k + 1 reads DET
high. A single wrong decision during the search (DET sampled on the wrong side of the trip at one bit)
is corrected by the verify step, at the cost of more trials. While TRIM_EN is high, the sink takes
IR/128 more, so the kept code's normal trip lies within half an LSB of 1.080 V. This holds when DET
has settled at the sample. The comparator is slow at a small overdrive: in a run of the trimsearch deck
at tt on commit 0f5623b (schematic blocks with the extracted ladder array), DET took 47.7 us to settle
after a step of one code near the trip, so the logic samples DET 99 us after each code change.

Each trial takes 101 cycles, and the synchronisers add 3 cycles at the start, plus up to one for
TRIM_EN's edge. At 1 MHz:

| search | trials | time |
|---|---|---|
| normal (the six bits end on the answer) | 8 | 0.81 ms |
| FAIL from the six bits' end (DET stuck, or the die out of range) | 7 | 0.71 ms |
| longest (64 trials down to k = 0, then 63 up to k = 63) | 133 | 13.44 ms |

FAIL has two meanings, which CODE tells apart:

| CODE | FAIL | meaning |
|---|---|---|
| k = 0 (T = 100000b) | high | DET is high at code 0: every code's trip lies below 1.080 V, or DET is stuck high, or VAON is missing (DET then follows VCORE) |
| k = 63 (T = 011111b) | high | DET is low at code 63: every code's trip lies above 1.080 V, or DET is stuck low (VREF missing, the reference not started, VAON present but too low, or VCORE forced below 1.080 V) |

Note that a die whose answer is exactly k = 63 is rejected, because no code above it can confirm it.

A TRIM_EN that falls before DONE abandons the search. The logic returns to idle with DONE low and
k = 32, and the next rising edge of TRIM_EN starts a new search. After DONE, CODE, DONE and FAIL hold
whatever TRIM_EN, DET and RST_N do, until TRIM_RST_N falls again, so the logic completes one search for
each reset. A TRIM_EN that is already high when TRIM_RST_N is released counts as a rising edge. DET and
TRIM_EN enter through two-flop synchronisers, and k never wraps between 0 and 63.

## Electrical characteristics

Over 3.0 to 3.6 V and 0 to 70 C, at the corners tt (27 C, 3.3 V), ss_cold (0 C, 3.0 V) and ff_hot
(70 C, 3.6 V). Rows with points at 0 and 70 C and at 3.0 and 3.6 V cover those at each corner. Min
and max are over every corner, point and mismatch run of the rows named. Typical is the median of the
tt points without mismatch. The figures come from the clean-clone CI run of commit 34bc8ce, on the
schematic blocks with the extracted ladder array (the ladder's DNL on the extracted array alone, the
VREF level on bod_out with bod_ref). Trips and hysteresis are static: DC sweeps from settled states.

| parameter | min | typical | max | unit | rows (points) |
|---|---|---|---|---|---|
| falling trip after trim | 1.0785 | 1.0797 | 1.0822 | V | trip_trimmed, trip_trimmed_mismatch (ff_hot, ss_cold, tt, 40 mismatch runs) |
| falling trip, trimmed by the logic | 1.0767 | 1.0789 | 1.0789 | V | main_corners (ff_hot, ss_cold, tt) |
| falling trip at code 32, untrimmed | 1.0797 | 1.0797 | 1.0797 | V | main_typical (tt) |
| trim range above code 32 | 70.435 | 82.079 | 90.519 | mV | trim_range_up (ff_hot, ss_cold, tt) |
| trim range below code 32 | 68.228 | 79.52 | 87.697 | mV | trim_range_down (ff_hot, ss_cold, tt) |
| smallest trim step | 2.138 | 2.479 | 2.728 | mV | trim_monotonic (ff_hot, ss_cold, tt) |
| ladder DNL, largest | 0.0654 |  | 0.3488 | LSB | ladder_dnl, extracted array alone (ff_hot, ss_cold, tt, 60 mismatch runs) |
| hysteresis | 25.4 | 29 | 32.7 | mV | hysteresis, hysteresis_mismatch, hysteresis_trimmed (ff_hot, ss_cold, tt, 50 mismatch runs) |
| detection delay, 1.2 V to 1.0 V in 0.2 us | 2.6158 | 2.7912 | 2.969 | us | delay (ff_hot, ss_cold, tt) |
| always-on current | 0.37299 | 0.48881 | 0.69543 | uA | iq_aon (tt), iq_aon_corners (ff_hot, ss_cold, tt) |
| VREF level that holds reset | 0.24686 |  | 0.40912 | V | vref_threshold (ff_hot, ss_cold, tt, 30 mismatch runs) |
| reset after VREF is left open (1 pF, 100 pA) | 333.74 | 350.96 | 567.08 | us | vref_open (ff_hot, ss_cold, tt) |
| model against transistors, trip | 0.015 | 0.026 | 0.03 | mV | model_agreement, model (ff_hot, ss_cold, tt) |

`python3 scripts/datasheet_plots.py VALUES MODEL_TABLE doc/plots` prints this table from signoff's
spec/values.csv and draws the plots below (it needs matplotlib).

## Rules of use

- TRIM_RST_N is the logic's only reset. RST_N never resets it.
- A VCORE dip below the fuse shadow's retention voltage can corrupt the shadow, and with it the trip.
  Clear the shadow to zero (k = 32) with a VCORE power-on or brown-out reset whose threshold lies above
  the shadow's retention voltage, and then load it from the fuses. The pins read zero until the shadow
  is loaded. RST_N must not be used as this reset.
- VREF must reach its level within the time your system allows for reset release, because RST_N stays
  asserted while VREF is missing. A VREF pin that comes loose is pulled low by the macro's own sink of
  about 1 nA, and RST_N asserts within 1 ms with up to 1 pF and 100 pA of leakage on the pin (row
  vref_open).
- Keep the T pins static outside trim. A code change moves the trip at once.

## Curves

The plots are drawn by `make datasheet` from the clean-clone CI run of commit 34bc8ce (signoff's
spec/values.csv) and from doc/model_table.md. Every transistor figure is from the schematic blocks with
the extracted ladder array.

Falling trip against code at tt, the transistors (one whole-circuit run stepping the code with TRIM_EN
low) against the model with its parameters from that run's block runs (make model-table at commit
b1b9c5b). The largest difference over the 64 codes is 0.035 mV.

![trip against code](plots/trip_code.png)

Falling trip after trim, less 1.080 V, at 0 to 70 C and 3.0 and 3.6 V, each corner trimmed at 27 C and
3.3 V (trip_trimmed), with the 40 fixed-seed mismatch runs at tt (trip_trimmed_mismatch). The dotted
lines are the limits of +-15 mV and the dashed ones the stretch of +-8 mV.

![trip after trim](plots/trip_trimmed.png)

Static hysteresis (release threshold less falling trip, both from DC sweeps) at the trimmed code over
temperature and supply at tt with 10 mismatch runs (hysteresis_trimmed), and at code 32 at each corner
(hysteresis).

![hysteresis](plots/hysteresis.png)

Detection delay for the core rail falling from 1.2 V to 1.0 V in 0.2 us (delay), and the always-on
current (iq_aon at tt, iq_aon_corners at the other corners), at each corner.

![delay and current](plots/delay_current.png)

## Model

model/guetrim_rnm.sv is a real-valued SystemVerilog model of the macro for your system simulation
(Icarus with -g2012). VCORE and VREF are reals, T, TRIM_EN, RST_N and DET are logic. It computes the tap
from the divider's Thevenin equivalent and the ladder's net current, compares it with VREF plus the
offset, and passes the decision to RST_N and DET through an inertial delay. While reset is asserted and
TRIM_EN is low, the hysteresis sink IHYST is added to the tap's sink and the release shift to the
threshold, so the release lies VSHIFT (1 + RT/RB) + IHYST RT above the falling trip. The decision is
held low while VREF is below its vref_ok level. The reference's start and the VAON level are not
modelled, so the model assumes both are valid.

Its parameters at each corner come from the model bench's block runs (LADDER is the file of the 64
ladder currents, which the bench writes). The table gives the runs of `signoff sim signoff/guetrim.toml
model` at commit 164281b on the schematic blocks with the extracted ladder array, one run at each corner.

| parameter | what it is | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| RT | divider, VCORE to TAP | 1.642340 | 2.182870 | 1.115290 | Mohm |
| RB | divider, TAP to VSS | 2.052920 | 2.728580 | 1.394110 | Mohm |
| IR | ladder input | 99.9664 | 82.9471 | 126.3730 | nA |
| ISINK | fixed sink | 50.0611 | 41.4987 | 63.3829 | nA |
| ISINK_TRIM | sink added while TRIM_EN is high | 0.7841 | 0.6480 | 0.9961 | nA |
| VOS | comparator offset at TAP | -1.2905 | -1.2746 | -1.3692 | mV |
| VSHIFT | release shift at TAP | 10.091 | 9.5257 | 11.072 | mV |
| IHYST | hysteresis sink from TAP while reset is asserted | 8.5972 | 7.1177 | 10.918 | nA |
| TDELAY | comparator and output stage | 2.5945 | 2.7381 | 2.4578 | us |
| LADDER (k = 63) | ladder current at code 63 | 98.4090 | 81.6561 | 124.3630 | nA |

In those runs the model's falling trip agrees with the transistors' within 0.030 mV at codes 0, 32 and 63
at every corner (model_agreement), and its hysteresis on the comparator block's 0.1 mV/us ramps with the
block's own within 0.019 mV (32.803 against 32.810 mV at tt, 33.231 against 33.250 at ss_cold, 32.599
against 32.600 at ff_hot). Those ramp figures carry the comparator's lag on both edges; the static
hysteresis is in the characteristics above.

## Layout

The ladder core, bod_ladder_array, is drawn by layout/bod_ladder_array.tcl as a common-centroid array
and checked by signoff/ladder.toml (DRC, LVS, the extracted DNL row).

![bod_ladder_array](bod_ladder_array.png)
