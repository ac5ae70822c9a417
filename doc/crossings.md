# Crossing corners

The three corners of CI (tt, ss_cold, ff_hot) cross process, supply and temperature in one direction
each. The crossing corners below cross them the other ways, and take the resistor and capacitor corners
that the kit gives apart from the transistors'. They are not part of CI: you run them with

    make crossings

which runs each block's shortest bench once at each corner with `signoff sim` (no mismatch samples),
writes one log and one values file a bench and corner to build/crossings/, and stops on nothing: read
the logs. The corners are in signoff/crossings/crossings.toml, which includes signoff/guetrim.toml and
so judges each figure against the same rows.

| corner | process | VAON | temperature | resistors and capacitors |
|---|---|---|---|---|
| x_ss_3v0_0c | ss | 3.0 V | 0 C | typical |
| x_ff_3v0_70c | ff | 3.0 V | 70 C | typical |
| x_ss_rcbcs_0c | ss | 3.0 V | 0 C | bcs |
| x_ff_rcbcs_0c | ff | 3.0 V | 0 C | bcs |
| x_ff_rcwcs_70c | ff | 3.6 V | 70 C | wcs |

trimrange takes some 20 minutes a run, so `make crossings` runs it only at the two corners where the
trim range is least (res bcs at 0 C, the design review's R10); trimsearch runs at the same two.

## Results

Every figure below is from the schematic blocks with the extracted ladder array (Magic), one `signoff
sim` run a bench and corner with no mismatch samples, on the circuit of commit 861a348 (bod_comp with its
hysteresis sink, bod_out with its VREF sink; no circuit file changed after it). The runs were made with
`make crossings` and `signoff sim signoff/crossings/crossings.toml` between commits 438ca70 and 1479985,
each with the bench as it stands in 1479985: refstart at 1479985, trimrange in two runs side by side, the
others by `make crossings`. The ladder rows are of the extracted array alone, and detect and compdc give
the static thresholds; a blank is a bench not run at that corner.

| row (figure) | limit | x_ss_3v0_0c | x_ff_3v0_70c | x_ss_rcbcs_0c | x_ff_rcbcs_0c | x_ff_rcwcs_70c |
|---|---|---|---|---|---|---|
| ref_loop (refloop.loop_gain) | at most 1.0 | 0.43118 | 0.41877 | 0.43745 | 0.43232 | 0.41294 |
| ref_startup (refstart.iref_ratio) | 0.95 to 1.05 | 1 | 0.99998 | 1 | 1 | 1 |
| delay (delay.delay_us) | at most 10 us | 2.7118 | 2.7364 | 2.4563 | 2.5189 | 3.1393 |
| falling trip at code 32 (detect, V) | none here (main_typical is judged at tt) | 1.07975 | 1.07995 | 1.07975 | 1.07985 | 1.07955 |
| hysteresis (detect, mV) | 20 to 40 | 27.8 | 30.8 | 25.8 | 25.4 | 32.8 |
| comparator's hysteresis at the rail (compdc, mV) | none (for the record) | 27.66 | 30.75 | 25.67 | 25.35 | 32.63 |
| decision_time (compdc.decide_us, us) | at most 31.5 | 21.616 | 22.948 | 18.655 | 19.473 | 30.824 |
| reset_ramp_10us (powerup_fast.reset_ok) | 1 | 1 | 1 | 1 | 1 | 1 |
| ladder_dnl (ladder, LSB) | at most 0.5 | 0.0005 | 0.0008 | 0.0005 | 0.0003 | 0.0009 |
| ladder_balance (ladder, %) | at most 0.1 | 0.0022 | 0.0013 | 0.0022 | 0.0002 | 0.0013 |
| main_corners (trimsearch, V) | 1.065 to 1.095 | | | 1.079045 | 1.078899 | |
| trim_done, trim_code_held, trim_release (trimsearch) | 1 | | | 1, 1, 1 | 1, 1, 1 | |
| trim_range_up (trimrange, mV) | at least 50 | | | 69.881 | 68.632 | |
| trim_range_down (trimrange, mV) | at least 50 | | | 67.698 | 66.492 | |
| trim_monotonic (trimrange, smallest step, mV) | above 0 | | | 2.115 | 2.075 | |

## What the runs found

- refstart's operating point landed on the reference's zero state at x_ss_rcbcs_0c, so it printed
  iref_ratio 0, although both ramps started the reference. Its hint now names every node of the loop,
  and every corner meets the row (doc/failures.md).
- detect's power-up stopped on "timestep too small" at the dip's edge at x_ss_3v0_0c while it ran with
  trtol = 7; it now keeps the configuration's trtol (doc/failures.md).
- The static hysteresis is lowest where the resistors are bcs at 0 C (25.4 and 25.8 mV), since the sink's
  part tracks rhigh over rppd and the pair's part is PTAT. Those corners lie outside the specification's
  three; the rows' own points keep 5 mV from both ends of 20 to 40 mV.

Earlier runs of this table found two failures in benches, each in doc/failures.md: refloop's start-up
hints given to one of its three copies only, and trimrange's step too small for the comparator's lag at
res bcs and 0 C.
