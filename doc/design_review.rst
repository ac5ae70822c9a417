Design review: cases from a second reading of the plan
=======================================================

The cases below came from reading the plan and the specification, before the circuit ran. Each entry says
what would go wrong, what the project does about it, and the run or row that shows it. Cases that did not
hold for the plan would be entered as such; all three held.

1. The trim procedure reset the logic before its supply was up
--------------------------------------------------------------
The plan's procedure pulsed TRIM_RST_N low and high while VCORE was still at 0 V, and only then forced
VCORE to 1.080 V. trim_sar runs on VCORE and has no other reset, so its flops would wake in any state once
VCORE came up: the edge detector of TRIM_EN could read a rising edge that never came, or the state machine
could sit in its finished state with DONE high and any CODE, which the tester would then program. Icarus
and d_cosim do not model the logic's supply, so no bench could see it.

The procedure is reordered: hold TRIM_RST_N and TRIM_EN low, force VCORE to 1.080 V and let it settle with
CLK running, release TRIM_RST_N, then raise TRIM_EN. The datasheet (doc/datasheet.md) gives this order,
and the trimsearch bench follows it.

2. Hysteresis leaves 20 to 40 mV if RST_N resets the fuse shadow
----------------------------------------------------------------
The pins carry T = k xor 100000b, so pins at zero give code 32. If the system resets the fuse shadow with
RST_N, as a processor's reset usually does, the code falls back to 32 at every brown-out: the release then
follows the untrimmed trip, and the hysteresis seen at the rail is 30 mV plus or minus the part's whole
offset (11 mV and 49 mV for the plan's 19 mV spread). The detect bench holds code 32 throughout, so its
rows could not see it.

The datasheet states that RST_N must not reset the fuse shadow, and that the T pins keep the trimmed code
through a brown-out (they may read zero only while VCORE itself is down, which is the R2 case). The
project's row hysteresis_trimmed measures the hysteresis at the code that the trim search keeps, on each
sample of a fixed-seed mismatch run, so a trimmed offset sample is covered.

3. ref_ok could read true before the reference started
------------------------------------------------------
ref_ok's node is pulled down by IU/8 from the reference and up by a leak far below IU/32, and "low" means
"started". Starting from 0 V, nothing lifted it during an always-on ramp, so ref_ok read true at once;
with VCORE and VREF already valid, COMP could be high (or undefined) and RST_N could release before the
reference ran. The powerup benches keep VCORE at 0 V during the ramp, which holds COMP low, so they could
not see it.

A MOS capacitor from VAON to the node (about 110 fF, far above the node's other load) makes it follow an
always-on ramp and start high; only the reference's mirror current brings it down. The project's rows
coreup_ramp_10us and coreup_ramp_10ms ramp VAON with VCORE and VREF already valid and check that RST_N
stays low until the reference's gate line has reached its running level.

The first of those rows held at every corner; the 10 ms ramp showed a second way through: below about
1.4 V of VAON the reference runs starved of headroom at a fraction of IU, which still reads as started,
and RST_N rose at VAON = 1.19 V (tt). bod_out now also gates ok on the always-on rail itself (aon_ok:
two PMOS diodes read against the reference's mirror currents, released between 1.5 and 2.0 V over the
corners); doc/failures.md has the runs.
