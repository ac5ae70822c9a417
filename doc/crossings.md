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

Every figure below is from the schematic blocks with the extracted ladder array
(Magic), one `signoff sim` run a bench and corner with no mismatch samples: refloop to ladder from
`make crossings` on commit 7410732, trimsearch and trimrange from `signoff sim` on commit c968b62 (the
blocks did not change between the two), and compdc's decision time from `signoff sim` on commit
8fcb706. The ladder rows are of the extracted array alone; a blank is a bench not run at that corner.

Since these runs bod_out has gained the start-up capacitor on vref_ok's node (commit e9f63db,
doc/failures.md), which acts while VREF is absent or VAON ramps, and the estimated n-well loads of its
three MOS capacitors (commit 2b0be2e); the crossing runs were not repeated with them.

| row (figure) | limit | x_ss_3v0_0c | x_ff_3v0_70c | x_ss_rcbcs_0c | x_ff_rcbcs_0c | x_ff_rcwcs_70c |
|---|---|---|---|---|---|---|
| ref_loop (refloop.loop_gain) | at most 1.0 | 0.4312 | 0.4188 | 0.4374 | 0.4323 | 0.4129 |
| ref_startup (refstart.iref_ratio) | 0.95 to 1.05 | 0.99999 to 1.0 | 0.99999 to 1.0 | 0.99999 to 1.0 | 0.99999 to 1.0 | 0.99999 to 1.0 |
| delay (delay.delay_us) | at most 10 us | 2.7721 | 2.7900 | 2.5144 | 2.5784 | 3.1948 |
| falling trip at code 32 (detect, V) | none here (main_typical is judged at tt) | 1.077772 | 1.077952 | 1.077913 | 1.077954 | 1.077401 |
| hysteresis (detect, mV) | 20 to 40 | 27.465 | 32.546 | 27.196 | 27.108 | 33.245 |
| reset_ramp_10us (powerup_fast.reset_ok) | 1 | 1 | 1 | 1 | 1 | 1 |
| ladder_dnl (ladder, LSB) | at most 0.5 | 0.0005 | 0.0008 | 0.0005 | 0.0003 | 0.0009 |
| ladder_balance (ladder, %) | at most 0.1 | 0.0002 | 0.0012 | 0.0002 | 0.0002 | 0.0012 |
| main_corners (trimsearch, V) | 1.065 to 1.095 | | | 1.079067 | 1.078919 | |
| trim_done, trim_code_held, trim_release (trimsearch) | 1 | | | 1, 1, 1 | 1, 1, 1 | |
| trim_range_up (trimrange, mV) | at least 50 | | | 69.879 | 68.63 | |
| trim_range_down (trimrange, mV) | at least 50 | | | 67.698 | 66.49 | |
| trim_monotonic (trimrange, smallest step, mV) | above 0 | | | 2.114 | 2.075 | |
| decision_time (compdc.decide_us, us) | at most 31.5 | 21.655 | 23.043 | 18.651 | 19.442 | 30.841 |

## What the runs found

Two design failures, both in benches, each in doc/failures.md:

- refloop found no operating point at x_ss_3v0_0c: its start-up hints were given to one of its three
  copies only. With the hints on all three it gives the figures above.
- trimrange stepped the core rail only 5 mV above the last trip at each code; at res bcs and 0 C the
  comparator lags a 0.5 mV/us ramp by up to 10 mV, so DET never rose again and the bench read a step
  of -5 mV. It now steps 25 mV. With that step its deck's own trtol=7 stopped on "timestep too small"
  at all three corners it was run at; it now keeps the configuration's trtol=1 and runs through (some
  17 minutes a run).
