# Inputs for tests/static.test

static_rc.raw is ngspice's binary raw file of an RC charge (1 kohm, 1 nF, a 1 us ramp to 1 V, a
diode with 10 ohm of series resistance and 1 Mohm to ground on the capacitor) at 20 us, written by
`write` from a transient of 1 us steps. Its last point is the known answer: in 1.000000 V, out
0.999461 V, mid 0.538992 V, printed by ngspice beside it.

static_fine_released.log and static_fine_asserted.log are the two fine sweeps of a tt run of
scripts/detect.tcl (schematic blocks with the extracted ladder array, code 32, 27 C, 3.3 V), cut to
the lines between "sweep" and "end". The coarse sweeps before them ended at 1.080 V (falling) and
1.105 V (rising). The released branch's last point is 1.0798 V (COMP 1.50 V) and the asserted
branch's 1.1055 V (COMP 1.06 V), so the trip is 1.07975 V, the release 1.10555 V and the hysteresis
25.80 mV. The tests alter copies of them in memory (rows cut, added or garbled).
