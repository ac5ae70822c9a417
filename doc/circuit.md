# How the circuit works

Every bias current in the detector is a copy of the reference's unit current IU. The blocks take it
from the reference's gate lines PB and NB with one unit device, an sg13_hv transistor of W/L = 2/8 um
with its source at the rail, long for low output conductance and good matching. A PMOS unit with its
gate on PB, or an NMOS unit with its gate on NB, carries IU, and units in series or in parallel give
its fractions and multiples. All blocks run from VAON except the divider, which sits on VCORE. The
block diagram in the README shows how the six leaf cells connect, and the datasheet gives the falling
trip and the pins.

Sizes below are W/L in um. Every transistor of a matched group is its own instance, so that each draws
its own mismatch sample. Junction areas and perimeters assume 0.29 um of diffusion beside each finger
(as = ad = W x 0.29 um and ps = pd = 2 (W + 0.29 um) for one finger). Estimated wire loads are
cparasitic capacitors at 0.1 fF per um of wire. A figure in this document that names no run is an
estimate, at tt unless a corner is given.

## Reference (bod_ref)

bod_ref is a self-biased beta multiplier in weak inversion. The NMOS diode M1, one unit, runs at an
inversion level of about 1 (gm/ID 17.6 /V). It faces eight units in parallel, M2A to M2H (K = 8), which
carry IU/8 each at an inversion level of about 0.2 (gm/ID 26 /V). The difference of their gate-source
voltages, about 72 mV, lies across the resistor, and IU is that difference over its value. The resistor
is R1 to R14, fourteen rppd units of 0.5/201.3 um in series from NS to VSS, 1.45 Mohm in all. The width
is the kit's least, and the length trims IU to 50.0 nA at tt.

PB and NB are the gates of the diodes M3 and M1, which are the reference's interface units and carry IU
each. The reference has no output branch of its own. It draws 2 IU from VAON (about 100 nA at tt). M3
carries the branch through M6 and the M2 array, and M4, a copy of M3, feeds the diode stack of M5 over
M1.

M6 cascodes the M2 array. Because M5 sits on top of M1, NC lies one VGS above NB and biases M6 with no
current of its own. M6 is the same device as M5 at the same current, so ND equals NB and the M2 units
see the drain voltage of M1 at any VAON. The cascode cuts the change of IU over 3.0 to 3.6 V from 1.1 %
to 0.1 %.

The start-up has two paths (Design review, R14):

- At power-up the MIM capacitor CS (8/8 um, about 97 fF) from X to VAON lifts X to about 0.9 VAON. MS
  (1/2 um) then pulls PB down hard, so M3 and M4 conduct, and the IR source in the ladder control
  surges and precharges the ladder's gate line. CS has no DC path.
- With VAON steady, the chain of three PMOS diodes MC1 to MC3 (0.3/10 um, each in its own n-well) and
  MG feeds X from VAON. MG's gate is on NC, which is about 1.2 V while the loop runs and 0 V when it is
  dead. A dead loop gets about 3 nA into X at ss_cold and 3.0 V. A running loop starves the chain to
  0.06 nA at tt and 5 nA at ff_hot and 3.6 V.

Once the loop runs, MR, an NB unit, sinks about IU from X, far more than the starved chain gives, and
holds X at VSS. MS then leaks less than 1 pA (0.6 pA at ff_hot). The whole start-up circuit draws under
0.1 nA at tt while the loop runs.

C1 (70 fF) and C2 (100 fF) are the loads of the gate lines. PB runs about 700 um of minimum-width
Metal2 to the ladder control, the comparator and the output stage. NB runs to the same blocks and along
the ladder control's 65 units, about 1 mm.

## Divider (bod_div)

bod_div is a string of identical rhigh units on VCORE. R1 to R8 form Rt (VCORE to TAP), and R9 to R18
form Rb (TAP to VSS). Because both legs use one unit, the ratio is structural and every unit has the
same temperature coefficient. The units are to be interleaved in the layout. Rt/Rb and Rt enter the
falling-trip equation in the README, where Rt turns the ladder's net current into the trim shift.

A unit is 0.5/63.3 um at 1360 ohm/sq, its length being (187.5 kohm - 320 ohm of head resistance) x 0.46
um / 1360 ohm. At 5 %um, a unit's area of 31.6 um² gives 0.89 % of mismatch a unit, about 2 mV sigma of
the trip at the rail. The divider draws 0.36 uA from VCORE at 1.2 V and nothing from VAON. C1 (20 fF)
is the wire from TAP to the comparator and the ladder, about 200 um.

## Ladder control (bod_ladder_ctl)

bod_ladder_ctl biases the ladder and turns the pins into steering levels. It draws IR plus leakage from
VAON.

MPIR1 and MPIR2, two PMOS units on PB, source IR = 2 IU into LIN. They are separate instances, so that
their mismatch averages. LIN lies between about 2.2 and 2.45 V over the corners, which leaves at least
0.5 V across the source at VAON = 3.0 V. The Ladder sizing report (section 6) explains why the source
has no cascode.

MNSNK, one NMOS unit on NB, sinks IU = IR/2 from the tap through SNK, and the ladder cancels it at code
32. While TRIM_EN is high, the sink takes IR/128 more (Design review, R9). This offset comes from MNTSW
over a string of 64 NMOS units on NB, MNTS_1 to MNTS_64. The string has 1/64 of a unit's W/L, so it
carries IU/64 = IR/128 as a structural ratio. MNTSW (1/2 um) has its gate on TEH, which is TRIM_EN at
VAON level. When on, it is in triode and drops microvolts at 0.78 nA. When off, it leaks far less than
IR/128.

MNDUMP, a diode-connected NMOS unit, clamps DUMP (Design review, R7). At mid code the dump current is
IR/2 = IU, the current of NB's diode, so DUMP sits at a unit's VGS of about 0.6 V and the DUMP switches
see the same source-drain voltage as the OUT switches.

Seven level shifters take T5 to T0 and TRIM_EN from VCORE levels to VAON levels with no static current.
Each has the following parts:

- A VCORE inverter (MPI 2/0.5 um, MNI 1/0.5 um) makes the complement of the pin.
- Two input NMOS, MN1 and MN2 (4/0.5 um), pull one side or the other low. At VGS = VCORE they outdrive
  the latch PMOS at ss_cold.
- A latch of a cross-coupled PMOS pair (MP1, MP2) and a cross-coupled NMOS pair (MNL1, MNL2), all 0.5/3
  um. It is weak so that the inputs win, yet it charges the steering switches' gates in tens of ns, and
  it holds its state with no static current.

The NMOS pair makes the latch two cross-coupled inverters, so a shifter holds one true and one false
side while VCORE is down and from a first power-up. A latch of PMOS alone could rest with both sides
high and every steering switch off (Design failures). While VCORE is below the input threshold, the pin
and its complement are both low, both inputs are off and the latch keeps its state.

Bit 5's shifter is wired the other way round (D5 = not T5), which gives the pins' format in the
datasheet (Pins). Bits 4 to 0 give D = T. TRIM_EN's shifter makes TEH, and its MP1TE and MNL2TE are 1/3
um, twice the width of the others, so that it powers up with TEHB high and TEH low (offset off).

Each D and DB line, LIN and SNK carries 20 fF of wire load. The D and DB lines run about 200 um to the
switch array, LIN about 200 um from the IR source to the array, and SNK about 200 um to the tap.

## Ladder array (bod_ladder_array)

The Ladder sizing report gives the array's units, their counts and the reasons for their sizes, and the
Design review (R8) explains why every NMOS gate is on LIN. In the schematic you will find the nodes
named as follows:

| element | from | to |
|---|---|---|
| leg of bit b | N(5-b), with N0 = LIN | foot Fb |
| series element k (k = 0 to 4) | Nk | Nk+1 |
| terminator leg | N5 | foot FT |

From each foot Fb a steering pair sends the bit's current to OUT or to DUMP. The OUT switch has its
gate on DBb and conducts when Db = 1. The DUMP switch has its gate on Db. The terminator's switch has
its gate at VSS and is always on to DUMP.

VAON is a pin of the cell, but no device inside uses it, because the PMOS wells are on LIN. The
schematic has no estimated wire loads. Every whole-circuit bench simulates the extracted array, and the
extraction gives every net its capacitance.

## Comparator (bod_comp)

bod_comp is the two-stage comparator of the Design review (R15). OUT is high when INP is above INN.

The tail is two PB units, MT1 and MT2. The input pair, M1 (INP, drain A) and M2 (INN, drain B), is 20/2
um in two fingers and runs near weak inversion. The pair's offset is about 1 mV sigma. Each load on A
and B is a diode of four 1/10 um units in series (1/40 um). Its gm/I is well below the input pair's,
and the loads add 1.1 mV sigma.

In the second stage, ME copies load B with the same units, so the ratio is exact, into the PMOS diode
of MP1 and MP2 (two reference units in series). MP3 and MP4, two fingers each, mirror it 1:2 into OUT.
Against them MF copies twice load A's current (two unit fingers) and pulls OUT low. The doubled current
lets OUT follow a slow ramp of the rail (Design failures).

While HYST is high (reset asserted and TRIM_EN low), two terms raise the release threshold. Both are
off while HYST is low, so neither moves the falling trip or the trim search's decisions.

MSA and MSB connect an unequal cross-coupled pair to the load nodes. MXB (0.8/40 um, gate on A) pulls
on B, and MXA (0.5/40 um, gate on B) pulls on A. The pair's gain product stays well below 1, so it sets
a ratio of load currents and cannot latch. Its part of the hysteresis is n UT times the logarithm of
that ratio, about 15 mV at the rail at 27 C, and it is PTAT. The pair also holds COMP low while the
reference and the input stage come up on a fast VAON ramp: with MXB at 0.66/40 um, COMP stood high
through most of a 10 us ramp at ff_hot, and RST_N rose with VCORE at 0 V (Design failures). If you
change the pair's widths, keep the gain product below 1, or the pair will latch.

MHS and MHT switch on a sink of 0.7 IU/4 out of INP. MH1 to MH4 (four PB units in series) feed IU/4 to
the diode MHD (4/40 um), and MHM (2.8/40 um) copies 0.7 of it out of the tap. The tap's source
resistance is the divider's rhigh (Rt || Rb), so the sink lowers the tap by its current times Rt || Rb:
8.60 nA and 14.1 mV at the rail at tt (the model bench's block run, Rt = 1.642 Mohm), of the 29.0 mV
that detect reads. IU is PTAT over rppd and rhigh falls by 2300 ppm/K, so this term is nearly flat over
temperature, and over process it tracks rhigh over rppd as the trim range does. The pair alone (MXB
1.05/40 um) gave 23.7 mV at ss_cold and 29.0 mV at ff_hot at the rail, which with mismatch filled more
than the 10 mV that a 5 mV margin at both ends of 20 to 40 mV leaves (Design failures). compdc, which
drives INP from the core rail through bod_div, gives 28.93, 29.20 and 28.92 mV at tt, ss_cold and
ff_hot, and 27.34 to 32.00 mV (sigma 1.52 mV) over its 10 samples at tt (`signoff sim
signoff/guetrim.toml compdc`, schematic). Most of that sigma follows the reference current's own
mismatch, which the sink copies.

The switches (0.5/0.45 um) are small, to put little charge on A and B, and they sit at the drain end.
Turning the pair on then shares charge with node B and moves A and B only in the direction of the
decision already held. With the switch at the source end, the pair's channels pulled their gates A and
B down and sent OUT back, a relaxation loop through HYST.

The wire loads are 5 fF on each of A and B (about 50 um), 10 fF on OUT (about 100 um to bod_out), and 1
to 3 fF on E, TAIL, XAD, XBD, HM and HP, and 5 fF on HD.

## Output stage (bod_out)

bod_out combines COMP with three conditions of its own:

| signal | function |
|---|---|
| ref_ok | the reference runs |
| vref_ok | VREF is present |
| aon_ok | VAON is above the level at which the trip holds |
| ok | COMP and ref_ok and vref_ok and aon_ok (NOR4 on the inverted inputs) |
| RST_N | ok and not TRIM_EN |
| HYST | not ok and not TRIM_EN |
| DET | ok at VCORE levels |

A bias chain of four PMOS diodes, MK1 to MK4 (0.3/10 um, each in its own n-well), runs from VAON to
VSS, the last with its gate and drain on VSS. Its current does not come from the reference and ranges
from 3 nA (ss_cold, 3.0 V) to 55 nA (ff_hot, 3.6 V). MKR and MKV1 to MKV4 copy MK1.

### ref_ok

Four NB units in parallel, MR1 to MR4 (up to 4 IU), pull node R down against MKR, one copy of the
chain's current. R low means that the reference runs, and whenever the reference dies, at power-up or
later, R rises within a few us. The inverter MI1 reads R with a weak PMOS (0.3/4 um) against a short
NMOS (1/0.45 um), which puts its threshold near 0.8 V, so R is read within a few us of the sink dying.

### vref_ok

MVN (20/0.45 um, gate on VREF) pulls node V down against MKV1 to MKV4, four series copies of MK1 that
carry about a quarter of the chain's current. Its threshold lies at 0.25 V at ff_hot and 0.40 V at
ss_cold. The pull-up rises at fast, hot corners as MVN's VGS falls, which narrows the threshold's
spread. MI2 reads V and is skewed as MI1. MCV, a PMOS MOS capacitor (10/5 um, about 110 fF) from V to
VAON, outweighs some 40 fF from V to VSS (CW6 and MVN's drain). V therefore follows a VAON ramp and
starts high, so vref_ok reads VREF as missing from the first instant of the ramp until VREF pulls V
down. Without MCV, V trailed the ramp and RST_N pulsed high at the end of a 10 us ramp with VREF at 0 V
(Design failures). The datasheet gives the VREF level that holds reset.

VREF reaches only gates, so an open pin would hold its last charge. MVS1 to MVS10, ten NMOS of 0.5/8 um
in series with their gates on NB, sink about IU/50 from VREF: 0.76 nA at ss_cold, 0.97 nA at tt and
1.33 nA at ff_hot in vrefopen (`signoff sim`, schematic blocks with the extracted array). An open pin
with 1 pF on it therefore falls into vref_ok's window and RST_N asserts within 0.6 ms. While VREF is
driven, the sink's current across the source's 10 kohm moves the falling trip by at most 24 uV at the
rail.

### aon_ok

Three PMOS diodes MA1 to MA3 (1/4 um, long for nA in weak inversion, each in its own n-well) feed node
A from VAON against IU/4 from MAS1 to MAS4, four NB units in series. Once A passes its VGS at IU/4, MAD
(1/2 um) pulls AONB down against IU/4 from MAL1 to MAL4, four PB units in series. AONB therefore falls
once VAON exceeds about 3 VSG + VGS. The three diodes and MAD's VGS put this level above the VAON at
which the code-32 trip holds (2.3 V at tt, 2.45 V at ss_cold) and below the rail's 3.0 V minimum
(Design review, R19). The datasheet gives the release levels measured on a slow ramp. MCA, a MOS
capacitor as MCV (about 110 fF), lifts AONB with a VAON ramp, so aon_ok starts false.

### Logic

MI3 (0.5/2 um, long) buffers the comparator's slow output, and the minimum-length inverters MI4 and MI5
invert ref_ok and vref_ok. The NOR4 of MO0 to MO7 makes ok, with series PMOS of 4/0.45 um, four times
the width for four in series, and MI6 gives its complement okb. A NOR2 (MN1 to MN4, series PMOS
doubled) makes RST_N's logic level, which the buffer MB1 and the driver MB2 take to the pin. MB2 drives
1 pF in well under 1 us. A second NOR2 (MH1 to MH4) makes HYST. MD1, an inverter on VCORE driven by
okb, makes DET. Its gate swings to VAON, and the 3.3 V swing is within the hv device's rating.

### TRIM_EN's shifter

TRIM_EN's shifter is built as the ladder control's shifters. ML1 is its VCORE inverter. The inputs ML2
and ML3 (2/0.45 um) overpower the latch PMOS ML4 and ML5 (0.5/4 um) at VCORE = 1.08 V, ss and 0 C. The
NMOS pair ML6 and ML7 (0.5/4 um) makes two cross-coupled inverters that hold a true and a false side
while VCORE is down. Two MOS capacitors make TEN start low. MCL1 (PMOS, 5/3 um, about 33 fF) from LSB
to VAON lifts LSB with a VAON ramp, and MCL2 (NMOS, gate on TEN) holds TEN at VSS.

### Loads

RST_N and DET carry 20 fF each, about 200 um to the macro's edge, HYST carries 10 fF to the comparator,
and R and A carry 3 fF each. The MOS model leaves out the n-wells of the MOS capacitors, so three more
loads stand in for them and their wires:

| load | node | value | basis |
|---|---|---|---|
| CW6 | V | 30 fF | MCV's n-well (some 100 um², 40 um of edge) and the wire |
| CW7 | AONB | 30 fF | MCA's n-well, as for V |
| CW8 | LSB | 15 fF | MCL1's n-well (some 50 um², 30 um of edge) and the wire |

At rest the block draws about IU/2 and twice the chain's current from VAON (80 nA at tt).
