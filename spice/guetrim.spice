* guetrim: trimmed brown-out detector macro, top level (SPICE above the xschem leaf cells).
* VAON   always-on rail, 3.0 to 3.6 V          VCORE  watched core rail, 1.2 V nominal
* VREF   0.6 V threshold from outside (10 kohm) T5..T0 trim pins at VCORE levels, k = T xor 100000b
* TRIM_EN  trim mode (VCORE level)              RST_N  reset out, VAON levels, low = reset asserted
* DET    the decision at VCORE levels, for the trim logic
* Falling trip: VCORE = VREF (Rt + Rb)/Rb - IR (k/64 - 1/2) Rt = 1.080 V at k = 32.
.subckt guetrim VAON VCORE VSS VREF T5 T4 T3 T2 T1 T0 TRIM_EN RST_N DET
* reference: IU = 50 nA on the gate lines PB (PMOS units) and NB (NMOS units)
xref  VAON VSS PB NB bod_ref
* sense divider on the core rail: TAP = VCORE x Rb/(Rt + Rb) + injected current x Rt||Rb
xdiv  VCORE TAP VSS bod_div
* ladder control: level shifters, IR into LIN, IR/2 (+IR/128 in trim) sunk from the tap, DUMP held near 0.6 V
xctl  VAON VSS VCORE PB NB T5 T4 T3 T2 T1 T0 TRIM_EN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 LIN TAP DUMP
+     bod_ladder_ctl
* M-2M ladder: sources k/64 IR into the tap, the rest into DUMP
xarr  LIN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 TAP DUMP VAON VSS bod_ladder_array
* comparator: COMP high while TAP > VREF; hysteresis pair on while HYST is high
xcomp VAON VSS PB TAP VREF HYST COMP bod_comp
* output stage: ref_ok, vref_ok, RST_N, HYST, DET
xout  VAON VSS VCORE PB NB COMP VREF TRIM_EN RST_N HYST DET bod_out
.ends guetrim
