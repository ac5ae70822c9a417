v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VAON}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=INN}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=HYST}
C {opin.sym} -400 -220 0 0 {name=p7 lab=OUT}
T {bod_comp: two-stage continuous-time comparator, OUT high when INP > INN.
Stage 1: PMOS pair (inputs near 0.6 V, and at 0 V with VCORE dead) on a 2 IU tail from PB, NMOS diode loads.
Hysteresis: while HYST is high (reset asserted) 0.29 IU more flows into load A, so OUT rises only once the pair
has steered that much the other way: about 17 mV at the inputs, 30 mV at the rail, PTAT (a ratio of currents times n UT).
It acts at once and only while reset is asserted, so the falling trip is untouched.
Stage 2: the load currents mirrored 1:1, A's through a PMOS mirror against B's; stage 3, a common source on IU/2,
gives the gain that makes OUT swing rail to rail within tens of microvolts.
About 4.8 IU (242 nA) from VAON with HYST high, 4.5 IU with it low.} -400 -700 0 0 0.25 0.25 {}
C {phv.sym} 0 0 0 0 {name=MT1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VAON}
C {lab_pin.sym} 40 0 0 0 {name=l4 lab=VAON}
T {tail: unit PMOS of the reference mirror (2u/8u), one IU each} -20 45 0 0 0.12 0.12 {}
C {phv.sym} 260 0 0 0 {name=MT2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VAON}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=VAON}
T {tail: unit PMOS of the reference mirror (2u/8u), one IU each; own instance} 240 45 0 0 0.12 0.12 {}
C {phv.sym} 520 0 0 0 {name=M1 w=4u l=4u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=TAIL}
T {input: 16 um2, 1.1 mV sigma at 4.5 mV um; weak inversion for gm/I; body on its own well} 500 45 0 0 0.12 0.12 {}
C {phv.sym} 780 0 0 0 {name=M2 w=4u l=4u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=B}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=TAIL}
T {input: as M1, matched} 760 45 0 0 0.12 0.12 {}
C {nhv.sym} 1040 0 0 0 {name=MLA1 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=A}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=la1}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=VSS}
T {diode load, upper unit of 1u/20u: long and narrow so its gm is low against the pair's and its mismatch weighs less} 1020 45 0 0 0.12 0.12 {}
C {nhv.sym} 1300 0 0 0 {name=MLA2 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=la1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=A}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1340 0 0 0 {name=l24 lab=VSS}
T {diode load, lower unit} 1280 45 0 0 0.12 0.12 {}
C {nhv.sym} 1560 0 0 0 {name=MLB1 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=B}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=B}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=lb1}
C {lab_pin.sym} 1600 0 0 0 {name=l28 lab=VSS}
T {diode load, upper unit of 1u/20u: long and narrow so its gm is low against the pair's and its mismatch weighs less} 1540 45 0 0 0.12 0.12 {}
C {nhv.sym} 1820 0 0 0 {name=MLB2 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=lb1}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=B}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1860 0 0 0 {name=l32 lab=VSS}
T {diode load, lower unit} 1800 45 0 0 0.12 0.12 {}
C {phv.sym} 2080 0 0 0 {name=MHS w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 lab=hs}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=HYSTB}
C {lab_pin.sym} 2100 30 0 0 {name=l35 lab=VAON}
C {lab_pin.sym} 2120 0 0 0 {name=l36 lab=VAON}
T {hysteresis switch at the source end: off, the stack carries nothing and node A sees no charge kick; on, the current rises smoothly} 2060 45 0 0 0.12 0.12 {}
C {phv.sym} 2340 0 0 0 {name=MH1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 lab=h1}
C {lab_pin.sym} 2320 0 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 2360 30 0 0 {name=l39 lab=hs}
C {lab_pin.sym} 2380 0 0 0 {name=l40 lab=VAON}
T {hysteresis source: 2u over 8u+10u+10u in series give 0.29 IU (tuned at tt for 30 mV at the rail)} 2320 45 0 0 0.12 0.12 {}
C {phv.sym} 0 200 0 0 {name=MH2 w=2u l=10u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=h2}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=h1}
C {lab_pin.sym} 40 200 0 0 {name=l44 lab=VAON}
T {hysteresis source, second series device} -20 245 0 0 0.12 0.12 {}
C {phv.sym} 260 200 0 0 {name=MH3 w=2u l=10u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 170 0 0 {name=l45 lab=A}
C {lab_pin.sym} 240 200 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 280 230 0 0 {name=l47 lab=h2}
C {lab_pin.sym} 300 200 0 0 {name=l48 lab=VAON}
T {hysteresis source, third series device, into load A} 240 245 0 0 0.12 0.12 {}
C {phv.sym} 520 200 0 0 {name=MHIP w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 540 170 0 0 {name=l49 lab=HYSTB}
C {lab_pin.sym} 500 200 0 0 {name=l50 lab=HYST}
C {lab_pin.sym} 540 230 0 0 {name=l51 lab=VAON}
C {lab_pin.sym} 560 200 0 0 {name=l52 lab=VAON}
T {HYST inverter, logic size} 500 245 0 0 0.12 0.12 {}
C {nhv.sym} 780 200 0 0 {name=MHIN w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 800 170 0 0 {name=l53 lab=HYSTB}
C {lab_pin.sym} 760 200 0 0 {name=l54 lab=HYST}
C {lab_pin.sym} 800 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=VSS}
T {HYST inverter, logic size} 760 245 0 0 0.12 0.12 {}
C {nhv.sym} 1040 200 0 0 {name=ME1 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1060 170 0 0 {name=l57 lab=E}
C {lab_pin.sym} 1020 200 0 0 {name=l58 lab=A}
C {lab_pin.sym} 1060 230 0 0 {name=l59 lab=e1}
C {lab_pin.sym} 1080 200 0 0 {name=l60 lab=VSS}
T {stage 2: copies load A's current 1:1 (same units)} 1020 245 0 0 0.12 0.12 {}
C {nhv.sym} 1300 200 0 0 {name=ME2 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=e1}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=A}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1340 200 0 0 {name=l64 lab=VSS}
T {stage 2, lower unit} 1280 245 0 0 0.12 0.12 {}
C {phv.sym} 1560 200 0 0 {name=MP1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1580 170 0 0 {name=l65 lab=E}
C {lab_pin.sym} 1540 200 0 0 {name=l66 lab=E}
C {lab_pin.sym} 1580 230 0 0 {name=l67 lab=VAON}
C {lab_pin.sym} 1600 200 0 0 {name=l68 lab=VAON}
T {stage 2 PMOS diode: unit size, 50 nA at balance} 1540 245 0 0 0.12 0.12 {}
C {phv.sym} 1820 200 0 0 {name=MP2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1840 170 0 0 {name=l69 lab=S2}
C {lab_pin.sym} 1800 200 0 0 {name=l70 lab=E}
C {lab_pin.sym} 1840 230 0 0 {name=l71 lab=VAON}
C {lab_pin.sym} 1860 200 0 0 {name=l72 lab=VAON}
T {stage 2 PMOS mirror: sources A's current into S2} 1800 245 0 0 0.12 0.12 {}
C {nhv.sym} 2080 200 0 0 {name=MF1 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2100 170 0 0 {name=l73 lab=S2}
C {lab_pin.sym} 2060 200 0 0 {name=l74 lab=B}
C {lab_pin.sym} 2100 230 0 0 {name=l75 lab=f1}
C {lab_pin.sym} 2120 200 0 0 {name=l76 lab=VSS}
T {stage 2: sinks load B's current from S2; S2 low when B's current > A's (INP > INN)} 2060 245 0 0 0.12 0.12 {}
C {nhv.sym} 2340 200 0 0 {name=MF2 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2360 170 0 0 {name=l77 lab=f1}
C {lab_pin.sym} 2320 200 0 0 {name=l78 lab=B}
C {lab_pin.sym} 2360 230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2380 200 0 0 {name=l80 lab=VSS}
T {stage 2, lower unit} 2320 245 0 0 0.12 0.12 {}
C {phv.sym} 0 400 0 0 {name=MG1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=g1}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 20 430 0 0 {name=l83 lab=VAON}
C {lab_pin.sym} 40 400 0 0 {name=l84 lab=VAON}
T {stage 3 load: two series unit PMOS give IU/2} -20 445 0 0 0.12 0.12 {}
C {phv.sym} 260 400 0 0 {name=MG2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 370 0 0 {name=l85 lab=OUT}
C {lab_pin.sym} 240 400 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 280 430 0 0 {name=l87 lab=g1}
C {lab_pin.sym} 300 400 0 0 {name=l88 lab=VAON}
T {stage 3 load, second series unit} 240 445 0 0 0.12 0.12 {}
C {nhv.sym} 520 400 0 0 {name=MG3 w=1u l=2u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 540 370 0 0 {name=l89 lab=OUT}
C {lab_pin.sym} 500 400 0 0 {name=l90 lab=S2}
C {lab_pin.sym} 540 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 560 400 0 0 {name=l92 lab=VSS}
T {stage 3: common source, gain about 300 more, so OUT swings rail to rail within tens of uV at the inputs} 500 445 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 780 400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l93 lab=A}
C {lab_pin.sym} 780 430 0 0 {name=l94 lab=VSS}
T {wire load of A (about 50 um)} 760 445 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l95 lab=B}
C {lab_pin.sym} 1040 430 0 0 {name=l96 lab=VSS}
T {wire load of B} 1020 445 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 1300 430 0 0 {name=l98 lab=VSS}
T {wire load of OUT to bod_out (about 100 um)} 1280 445 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1560 400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l99 lab=S2}
C {lab_pin.sym} 1560 430 0 0 {name=l100 lab=VSS}
T {wire load of S2} 1540 445 0 0 0.12 0.12 {}
