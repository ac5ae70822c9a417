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
T {bod_comp: two-stage comparator} -400 -560 0 0 0.3 0.3 {}
T {Typed out by scripts/bod_comp_sch.tcl; edit the script, not this file.} -400 -525 0 0 0.15 0.15 {}
T {input stage} -20 -80 0 0 0.2 0.2 {}
C {phv.sym} 0 0 0 0 {name=MT1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VAON}
C {lab_pin.sym} 40 0 0 0 {name=l4 lab=VAON}
T {tail, two PB units} -20 45 0 0 0.12 0.12 {}
C {phv.sym} 260 0 0 0 {name=MT2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VAON}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=VAON}
C {phv.sym} 520 0 0 0 {name=M1 w=20u l=2u ng=2 m=1 as=5.800p ad=2.900p ps=41.16u pd=20.58u}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=TAIL}
T {input pair} 500 45 0 0 0.12 0.12 {}
C {phv.sym} 780 0 0 0 {name=M2 w=20u l=2u ng=2 m=1 as=5.800p ad=2.900p ps=41.16u pd=20.58u}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=B}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=TAIL}
T {diode loads} -20 120 0 0 0.2 0.2 {}
C {nhv.sym} 0 200 0 0 {name=MLA1 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=la1}
C {lab_pin.sym} 40 200 0 0 {name=l20 lab=VSS}
T {load A} -20 245 0 0 0.12 0.12 {}
C {nhv.sym} 260 200 0 0 {name=MLA2 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 280 170 0 0 {name=l21 lab=la1}
C {lab_pin.sym} 240 200 0 0 {name=l22 lab=A}
C {lab_pin.sym} 280 230 0 0 {name=l23 lab=la2}
C {lab_pin.sym} 300 200 0 0 {name=l24 lab=VSS}
C {nhv.sym} 520 200 0 0 {name=MLA3 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 540 170 0 0 {name=l25 lab=la2}
C {lab_pin.sym} 500 200 0 0 {name=l26 lab=A}
C {lab_pin.sym} 540 230 0 0 {name=l27 lab=la3}
C {lab_pin.sym} 560 200 0 0 {name=l28 lab=VSS}
C {nhv.sym} 780 200 0 0 {name=MLA4 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 800 170 0 0 {name=l29 lab=la3}
C {lab_pin.sym} 760 200 0 0 {name=l30 lab=A}
C {lab_pin.sym} 800 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=VSS}
C {nhv.sym} 1040 200 0 0 {name=MLB1 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1060 170 0 0 {name=l33 lab=B}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=B}
C {lab_pin.sym} 1060 230 0 0 {name=l35 lab=lb1}
C {lab_pin.sym} 1080 200 0 0 {name=l36 lab=VSS}
T {load B} 1020 245 0 0 0.12 0.12 {}
C {nhv.sym} 1300 200 0 0 {name=MLB2 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1320 170 0 0 {name=l37 lab=lb1}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=B}
C {lab_pin.sym} 1320 230 0 0 {name=l39 lab=lb2}
C {lab_pin.sym} 1340 200 0 0 {name=l40 lab=VSS}
C {nhv.sym} 1560 200 0 0 {name=MLB3 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1580 170 0 0 {name=l41 lab=lb2}
C {lab_pin.sym} 1540 200 0 0 {name=l42 lab=B}
C {lab_pin.sym} 1580 230 0 0 {name=l43 lab=lb3}
C {lab_pin.sym} 1600 200 0 0 {name=l44 lab=VSS}
C {nhv.sym} 1820 200 0 0 {name=MLB4 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1840 170 0 0 {name=l45 lab=lb3}
C {lab_pin.sym} 1800 200 0 0 {name=l46 lab=B}
C {lab_pin.sym} 1840 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1860 200 0 0 {name=l48 lab=VSS}
T {hysteresis pair} -20 320 0 0 0.2 0.2 {}
C {nhv.sym} 0 400 0 0 {name=MXB1 w=0.8u l=10u ng=1 m=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=XBD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=A}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=xb1}
C {lab_pin.sym} 40 400 0 0 {name=l52 lab=VSS}
T {B side, wider than the A side: some 15 mV of PTAT hysteresis at the rail at 27 C, loop gain below 1, and strong enough to hold COMP low through a 10 us VAON ramp at ff_hot} -20 445 0 0 0.12 0.12 {}
C {nhv.sym} 260 400 0 0 {name=MXB2 w=0.8u l=10u ng=1 m=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=xb1}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=A}
C {lab_pin.sym} 280 430 0 0 {name=l55 lab=xb2}
C {lab_pin.sym} 300 400 0 0 {name=l56 lab=VSS}
C {nhv.sym} 520 400 0 0 {name=MXB3 w=0.8u l=10u ng=1 m=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=xb2}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=A}
C {lab_pin.sym} 540 430 0 0 {name=l59 lab=xb3}
C {lab_pin.sym} 560 400 0 0 {name=l60 lab=VSS}
C {nhv.sym} 780 400 0 0 {name=MXB4 w=0.8u l=10u ng=1 m=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 800 370 0 0 {name=l61 lab=xb3}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=A}
C {lab_pin.sym} 800 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l64 lab=VSS}
C {nhv.sym} 1040 400 0 0 {name=MXA1 w=0.5u l=10u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=XAD}
C {lab_pin.sym} 1020 400 0 0 {name=l66 lab=B}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=xa1}
C {lab_pin.sym} 1080 400 0 0 {name=l68 lab=VSS}
T {A side} 1020 445 0 0 0.12 0.12 {}
C {nhv.sym} 1300 400 0 0 {name=MXA2 w=0.5u l=10u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 370 0 0 {name=l69 lab=xa1}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=B}
C {lab_pin.sym} 1320 430 0 0 {name=l71 lab=xa2}
C {lab_pin.sym} 1340 400 0 0 {name=l72 lab=VSS}
C {nhv.sym} 1560 400 0 0 {name=MXA3 w=0.5u l=10u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1580 370 0 0 {name=l73 lab=xa2}
C {lab_pin.sym} 1540 400 0 0 {name=l74 lab=B}
C {lab_pin.sym} 1580 430 0 0 {name=l75 lab=xa3}
C {lab_pin.sym} 1600 400 0 0 {name=l76 lab=VSS}
C {nhv.sym} 1820 400 0 0 {name=MXA4 w=0.5u l=10u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1840 370 0 0 {name=l77 lab=xa3}
C {lab_pin.sym} 1800 400 0 0 {name=l78 lab=B}
C {lab_pin.sym} 1840 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1860 400 0 0 {name=l80 lab=VSS}
C {nhv.sym} 2080 400 0 0 {name=MSB w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2100 370 0 0 {name=l81 lab=B}
C {lab_pin.sym} 2060 400 0 0 {name=l82 lab=HYST}
C {lab_pin.sym} 2100 430 0 0 {name=l83 lab=XBD}
C {lab_pin.sym} 2120 400 0 0 {name=l84 lab=VSS}
T {Switches sit at the drains and are small, so turning on moves A and B only toward the held decision.} 2060 445 0 0 0.12 0.12 {}
C {nhv.sym} 2340 400 0 0 {name=MSA w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2360 370 0 0 {name=l85 lab=A}
C {lab_pin.sym} 2320 400 0 0 {name=l86 lab=HYST}
C {lab_pin.sym} 2360 430 0 0 {name=l87 lab=XAD}
C {lab_pin.sym} 2380 400 0 0 {name=l88 lab=VSS}
T {second stage} -20 520 0 0 0.2 0.2 {}
C {nhv.sym} 0 600 0 0 {name=ME1 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 570 0 0 {name=l89 lab=E}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=B}
C {lab_pin.sym} 20 630 0 0 {name=l91 lab=e1}
C {lab_pin.sym} 40 600 0 0 {name=l92 lab=VSS}
T {load B copy} -20 645 0 0 0.12 0.12 {}
C {nhv.sym} 260 600 0 0 {name=ME2 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 280 570 0 0 {name=l93 lab=e1}
C {lab_pin.sym} 240 600 0 0 {name=l94 lab=B}
C {lab_pin.sym} 280 630 0 0 {name=l95 lab=e2}
C {lab_pin.sym} 300 600 0 0 {name=l96 lab=VSS}
C {nhv.sym} 520 600 0 0 {name=ME3 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 540 570 0 0 {name=l97 lab=e2}
C {lab_pin.sym} 500 600 0 0 {name=l98 lab=B}
C {lab_pin.sym} 540 630 0 0 {name=l99 lab=e3}
C {lab_pin.sym} 560 600 0 0 {name=l100 lab=VSS}
C {nhv.sym} 780 600 0 0 {name=ME4 w=1u l=10u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 800 570 0 0 {name=l101 lab=e3}
C {lab_pin.sym} 760 600 0 0 {name=l102 lab=B}
C {lab_pin.sym} 800 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l104 lab=VSS}
C {nhv.sym} 1040 600 0 0 {name=MF1 w=2u l=10u ng=2 m=1 as=0.580p ad=0.290p ps=5.16u pd=2.58u}
C {lab_pin.sym} 1060 570 0 0 {name=l105 lab=OUT}
C {lab_pin.sym} 1020 600 0 0 {name=l106 lab=A}
C {lab_pin.sym} 1060 630 0 0 {name=l107 lab=f1}
C {lab_pin.sym} 1080 600 0 0 {name=l108 lab=VSS}
T {twice load A} 1020 645 0 0 0.12 0.12 {}
C {nhv.sym} 1300 600 0 0 {name=MF2 w=2u l=10u ng=2 m=1 as=0.580p ad=0.290p ps=5.16u pd=2.58u}
C {lab_pin.sym} 1320 570 0 0 {name=l109 lab=f1}
C {lab_pin.sym} 1280 600 0 0 {name=l110 lab=A}
C {lab_pin.sym} 1320 630 0 0 {name=l111 lab=f2}
C {lab_pin.sym} 1340 600 0 0 {name=l112 lab=VSS}
C {nhv.sym} 1560 600 0 0 {name=MF3 w=2u l=10u ng=2 m=1 as=0.580p ad=0.290p ps=5.16u pd=2.58u}
C {lab_pin.sym} 1580 570 0 0 {name=l113 lab=f2}
C {lab_pin.sym} 1540 600 0 0 {name=l114 lab=A}
C {lab_pin.sym} 1580 630 0 0 {name=l115 lab=f3}
C {lab_pin.sym} 1600 600 0 0 {name=l116 lab=VSS}
C {nhv.sym} 1820 600 0 0 {name=MF4 w=2u l=10u ng=2 m=1 as=0.580p ad=0.290p ps=5.16u pd=2.58u}
C {lab_pin.sym} 1840 570 0 0 {name=l117 lab=f3}
C {lab_pin.sym} 1800 600 0 0 {name=l118 lab=A}
C {lab_pin.sym} 1840 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1860 600 0 0 {name=l120 lab=VSS}
C {phv.sym} 0 800 0 0 {name=MP1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=E}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=E}
C {lab_pin.sym} 20 830 0 0 {name=l123 lab=p1}
C {lab_pin.sym} 40 800 0 0 {name=l124 lab=VAON}
T {PMOS diode} -20 845 0 0 0.12 0.12 {}
C {phv.sym} 260 800 0 0 {name=MP2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 770 0 0 {name=l125 lab=p1}
C {lab_pin.sym} 240 800 0 0 {name=l126 lab=E}
C {lab_pin.sym} 280 830 0 0 {name=l127 lab=VAON}
C {lab_pin.sym} 300 800 0 0 {name=l128 lab=VAON}
C {phv.sym} 520 800 0 0 {name=MP3 w=4u l=8u ng=2 m=1 as=1.160p ad=0.580p ps=9.16u pd=4.58u}
C {lab_pin.sym} 540 770 0 0 {name=l129 lab=OUT}
C {lab_pin.sym} 500 800 0 0 {name=l130 lab=E}
C {lab_pin.sym} 540 830 0 0 {name=l131 lab=p3}
C {lab_pin.sym} 560 800 0 0 {name=l132 lab=VAON}
T {1:2 mirror} 500 845 0 0 0.12 0.12 {}
C {phv.sym} 780 800 0 0 {name=MP4 w=4u l=8u ng=2 m=1 as=1.160p ad=0.580p ps=9.16u pd=4.58u}
C {lab_pin.sym} 800 770 0 0 {name=l133 lab=p3}
C {lab_pin.sym} 760 800 0 0 {name=l134 lab=E}
C {lab_pin.sym} 800 830 0 0 {name=l135 lab=VAON}
C {lab_pin.sym} 820 800 0 0 {name=l136 lab=VAON}
T {hysteresis current} -20 920 0 0 0.2 0.2 {}
C {phv.sym} 0 1000 0 0 {name=MH1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 970 0 0 {name=l137 lab=h1}
C {lab_pin.sym} -20 1000 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 20 1030 0 0 {name=l139 lab=VAON}
C {lab_pin.sym} 40 1000 0 0 {name=l140 lab=VAON}
T {four PB units in series, IU/4} -20 1045 0 0 0.12 0.12 {}
C {phv.sym} 260 1000 0 0 {name=MH2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 970 0 0 {name=l141 lab=h2}
C {lab_pin.sym} 240 1000 0 0 {name=l142 lab=PB}
C {lab_pin.sym} 280 1030 0 0 {name=l143 lab=h1}
C {lab_pin.sym} 300 1000 0 0 {name=l144 lab=VAON}
C {phv.sym} 520 1000 0 0 {name=MH3 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 540 970 0 0 {name=l145 lab=h3}
C {lab_pin.sym} 500 1000 0 0 {name=l146 lab=PB}
C {lab_pin.sym} 540 1030 0 0 {name=l147 lab=h2}
C {lab_pin.sym} 560 1000 0 0 {name=l148 lab=VAON}
C {phv.sym} 780 1000 0 0 {name=MH4 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 800 970 0 0 {name=l149 lab=HP}
C {lab_pin.sym} 760 1000 0 0 {name=l150 lab=PB}
C {lab_pin.sym} 800 1030 0 0 {name=l151 lab=h3}
C {lab_pin.sym} 820 1000 0 0 {name=l152 lab=VAON}
C {nhv.sym} 1040 1000 0 0 {name=MHS w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1060 970 0 0 {name=l153 lab=HP}
C {lab_pin.sym} 1020 1000 0 0 {name=l154 lab=HYST}
C {lab_pin.sym} 1060 1030 0 0 {name=l155 lab=HD}
C {lab_pin.sym} 1080 1000 0 0 {name=l156 lab=VSS}
T {on while HYST is high} 1020 1045 0 0 0.12 0.12 {}
C {nhv.sym} 0 1200 0 0 {name=MHD1 w=4u l=10u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 20 1170 0 0 {name=l157 lab=HD}
C {lab_pin.sym} -20 1200 0 0 {name=l158 lab=HD}
C {lab_pin.sym} 20 1230 0 0 {name=l159 lab=hd1}
C {lab_pin.sym} 40 1200 0 0 {name=l160 lab=VSS}
T {diode, wide so that the copy matches to some 2 %} -20 1245 0 0 0.12 0.12 {}
C {nhv.sym} 260 1200 0 0 {name=MHD2 w=4u l=10u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 280 1170 0 0 {name=l161 lab=hd1}
C {lab_pin.sym} 240 1200 0 0 {name=l162 lab=HD}
C {lab_pin.sym} 280 1230 0 0 {name=l163 lab=hd2}
C {lab_pin.sym} 300 1200 0 0 {name=l164 lab=VSS}
C {nhv.sym} 520 1200 0 0 {name=MHD3 w=4u l=10u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 540 1170 0 0 {name=l165 lab=hd2}
C {lab_pin.sym} 500 1200 0 0 {name=l166 lab=HD}
C {lab_pin.sym} 540 1230 0 0 {name=l167 lab=hd3}
C {lab_pin.sym} 560 1200 0 0 {name=l168 lab=VSS}
C {nhv.sym} 780 1200 0 0 {name=MHD4 w=4u l=10u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 800 1170 0 0 {name=l169 lab=hd3}
C {lab_pin.sym} 760 1200 0 0 {name=l170 lab=HD}
C {lab_pin.sym} 800 1230 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l172 lab=VSS}
C {nhv.sym} 1040 1200 0 0 {name=MHM1 w=2.8u l=10u ng=1 m=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u}
C {lab_pin.sym} 1060 1170 0 0 {name=l173 lab=HM}
C {lab_pin.sym} 1020 1200 0 0 {name=l174 lab=HD}
C {lab_pin.sym} 1060 1230 0 0 {name=l175 lab=hm1}
C {lab_pin.sym} 1080 1200 0 0 {name=l176 lab=VSS}
T {copy at 0.7, so some 8.6 nA at tt is sunk from INP} 1020 1245 0 0 0.12 0.12 {}
C {nhv.sym} 1300 1200 0 0 {name=MHM2 w=2.8u l=10u ng=1 m=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u}
C {lab_pin.sym} 1320 1170 0 0 {name=l177 lab=hm1}
C {lab_pin.sym} 1280 1200 0 0 {name=l178 lab=HD}
C {lab_pin.sym} 1320 1230 0 0 {name=l179 lab=hm2}
C {lab_pin.sym} 1340 1200 0 0 {name=l180 lab=VSS}
C {nhv.sym} 1560 1200 0 0 {name=MHM3 w=2.8u l=10u ng=1 m=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u}
C {lab_pin.sym} 1580 1170 0 0 {name=l181 lab=hm2}
C {lab_pin.sym} 1540 1200 0 0 {name=l182 lab=HD}
C {lab_pin.sym} 1580 1230 0 0 {name=l183 lab=hm3}
C {lab_pin.sym} 1600 1200 0 0 {name=l184 lab=VSS}
C {nhv.sym} 1820 1200 0 0 {name=MHM4 w=2.8u l=10u ng=1 m=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u}
C {lab_pin.sym} 1840 1170 0 0 {name=l185 lab=hm3}
C {lab_pin.sym} 1800 1200 0 0 {name=l186 lab=HD}
C {lab_pin.sym} 1840 1230 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1860 1200 0 0 {name=l188 lab=VSS}
C {nhv.sym} 2080 1200 0 0 {name=MHT w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2100 1170 0 0 {name=l189 lab=INP}
C {lab_pin.sym} 2060 1200 0 0 {name=l190 lab=HYST}
C {lab_pin.sym} 2100 1230 0 0 {name=l191 lab=HM}
C {lab_pin.sym} 2120 1200 0 0 {name=l192 lab=VSS}
T {Sinks 0.7 IU/4 through the tap's source resistance of rhigh, a term nearly flat over temperature beside the pair's PTAT one.} 2060 1245 0 0 0.12 0.12 {}
T {wire loads, 0.1 fF/um} 1020 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l193 lab=A}
C {lab_pin.sym} 1040 830 0 0 {name=l194 lab=VSS}
T {A, about 50 um} 1020 845 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l195 lab=B}
C {lab_pin.sym} 1300 830 0 0 {name=l196 lab=VSS}
T {B, about 50 um} 1280 845 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1560 800 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l197 lab=OUT}
C {lab_pin.sym} 1560 830 0 0 {name=l198 lab=VSS}
T {OUT to bod_out, about 100 um} 1540 845 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1820 800 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l199 lab=E}
C {lab_pin.sym} 1820 830 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 800 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2080 770 0 0 {name=l201 lab=XBD}
C {lab_pin.sym} 2080 830 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 800 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2340 770 0 0 {name=l203 lab=TAIL}
C {lab_pin.sym} 2340 830 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 800 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2600 770 0 0 {name=l205 lab=XAD}
C {lab_pin.sym} 2600 830 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2860 800 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2860 770 0 0 {name=l207 lab=HD}
C {lab_pin.sym} 2860 830 0 0 {name=l208 lab=VSS}
T {HD, about 50 um} 2840 845 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 3120 800 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3120 770 0 0 {name=l209 lab=HM}
C {lab_pin.sym} 3120 830 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3380 800 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3380 770 0 0 {name=l211 lab=HP}
C {lab_pin.sym} 3380 830 0 0 {name=l212 lab=VSS}
