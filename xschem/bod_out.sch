v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VAON}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VCORE}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PB}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=COMP}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VREF}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=TRIM_EN}
C {opin.sym} -400 -160 0 0 {name=p9 lab=RST_N}
C {opin.sym} -400 -130 0 0 {name=p10 lab=HYST}
C {opin.sym} -400 -100 0 0 {name=p11 lab=DET}
T {bod_out: output stage} -400 -700 0 0 0.25 0.25 {}
C {nhv.sym} 0 0 0 0 {name=MR1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=R}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 40 0 0 0 {name=l4 lab=VSS}
T {ref_ok sink} -20 45 0 0 0.12 0.12 {}
C {nhv.sym} 260 0 0 0 {name=MR2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=R}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=VSS}
C {nhv.sym} 520 0 0 0 {name=MR3 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=R}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=VSS}
C {nhv.sym} 780 0 0 0 {name=MR4 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=R}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l41 lab=R}
C {lab_pin.sym} 0 230 0 0 {name=l42 lab=VSS}
T {R wire} -20 245 0 0 0.12 0.12 {}
C {phv.sym} 260 200 0 0 {name=MI1P w=0.3u l=4u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 280 170 0 0 {name=l43 lab=REFOK}
C {lab_pin.sym} 240 200 0 0 {name=l44 lab=R}
C {lab_pin.sym} 280 230 0 0 {name=l45 lab=VAON}
C {lab_pin.sym} 300 200 0 0 {name=l46 lab=VAON}
T {Weak PMOS against a short NMOS puts the threshold near 0.8 V, so R is read within a few us.} 240 245 0 0 0.12 0.12 {}
C {nhv.sym} 520 200 0 0 {name=MI1N w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 540 170 0 0 {name=l47 lab=REFOK}
C {lab_pin.sym} 500 200 0 0 {name=l48 lab=R}
C {lab_pin.sym} 540 230 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 560 200 0 0 {name=l50 lab=VSS}
C {nhv.sym} 260 400 0 0 {name=MVN w=20u l=0.45u ng=2 m=1 as=5.800p ad=5.800p ps=40.58u pd=40.58u}
C {lab_pin.sym} 280 370 0 0 {name=l83 lab=V}
C {lab_pin.sym} 240 400 0 0 {name=l84 lab=VREF}
C {lab_pin.sym} 280 430 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 300 400 0 0 {name=l86 lab=VSS}
T {vref_ok sense} 240 445 0 0 0.12 0.12 {}
C {phv.sym} 520 400 0 0 {name=MI2P w=0.3u l=4u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 540 370 0 0 {name=l87 lab=VREFOK}
C {lab_pin.sym} 500 400 0 0 {name=l88 lab=V}
C {lab_pin.sym} 540 430 0 0 {name=l89 lab=VAON}
C {lab_pin.sym} 560 400 0 0 {name=l90 lab=VAON}
T {skewed vref_ok inverter} 500 445 0 0 0.12 0.12 {}
C {nhv.sym} 780 400 0 0 {name=MI2N w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 800 370 0 0 {name=l91 lab=VREFOK}
C {lab_pin.sym} 760 400 0 0 {name=l92 lab=V}
C {lab_pin.sym} 800 430 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l94 lab=VSS}
C {phv.sym} 1040 400 0 0 {name=MI3P w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1060 370 0 0 {name=l95 lab=COMPB}
C {lab_pin.sym} 1020 400 0 0 {name=l96 lab=COMP}
C {lab_pin.sym} 1060 430 0 0 {name=l97 lab=VAON}
C {lab_pin.sym} 1080 400 0 0 {name=l98 lab=VAON}
T {COMP buffer, long L} 1020 445 0 0 0.12 0.12 {}
C {nhv.sym} 1300 400 0 0 {name=MI3N w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 370 0 0 {name=l99 lab=COMPB}
C {lab_pin.sym} 1280 400 0 0 {name=l100 lab=COMP}
C {lab_pin.sym} 1320 430 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1340 400 0 0 {name=l102 lab=VSS}
C {phv.sym} 1560 400 0 0 {name=MI4P w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1580 370 0 0 {name=l103 lab=RB}
C {lab_pin.sym} 1540 400 0 0 {name=l104 lab=REFOK}
C {lab_pin.sym} 1580 430 0 0 {name=l105 lab=VAON}
C {lab_pin.sym} 1600 400 0 0 {name=l106 lab=VAON}
T {logic inverters} 1540 445 0 0 0.12 0.12 {}
C {nhv.sym} 1820 400 0 0 {name=MI4N w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1840 370 0 0 {name=l107 lab=RB}
C {lab_pin.sym} 1800 400 0 0 {name=l108 lab=REFOK}
C {lab_pin.sym} 1840 430 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1860 400 0 0 {name=l110 lab=VSS}
C {phv.sym} 2080 400 0 0 {name=MI5P w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2100 370 0 0 {name=l111 lab=VB}
C {lab_pin.sym} 2060 400 0 0 {name=l112 lab=VREFOK}
C {lab_pin.sym} 2100 430 0 0 {name=l113 lab=VAON}
C {lab_pin.sym} 2120 400 0 0 {name=l114 lab=VAON}
C {nhv.sym} 2340 400 0 0 {name=MI5N w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2360 370 0 0 {name=l115 lab=VB}
C {lab_pin.sym} 2320 400 0 0 {name=l116 lab=VREFOK}
C {lab_pin.sym} 2360 430 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2380 400 0 0 {name=l118 lab=VSS}
C {phv.sym} 0 600 0 0 {name=MO1 w=4u l=0.45u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 20 570 0 0 {name=l119 lab=o1}
C {lab_pin.sym} -20 600 0 0 {name=l120 lab=COMPB}
C {lab_pin.sym} 20 630 0 0 {name=l121 lab=o0}
C {lab_pin.sym} 40 600 0 0 {name=l122 lab=VAON}
T {NOR4 ok} -20 645 0 0 0.12 0.12 {}
C {phv.sym} 260 600 0 0 {name=MO2 w=4u l=0.45u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 280 570 0 0 {name=l123 lab=o2}
C {lab_pin.sym} 240 600 0 0 {name=l124 lab=RB}
C {lab_pin.sym} 280 630 0 0 {name=l125 lab=o1}
C {lab_pin.sym} 300 600 0 0 {name=l126 lab=VAON}
C {phv.sym} 520 600 0 0 {name=MO3 w=4u l=0.45u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 540 570 0 0 {name=l127 lab=OK}
C {lab_pin.sym} 500 600 0 0 {name=l128 lab=VB}
C {lab_pin.sym} 540 630 0 0 {name=l129 lab=o2}
C {lab_pin.sym} 560 600 0 0 {name=l130 lab=VAON}
C {nhv.sym} 780 600 0 0 {name=MO4 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 800 570 0 0 {name=l131 lab=OK}
C {lab_pin.sym} 760 600 0 0 {name=l132 lab=COMPB}
C {lab_pin.sym} 800 630 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l134 lab=VSS}
C {nhv.sym} 1040 600 0 0 {name=MO5 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1060 570 0 0 {name=l135 lab=OK}
C {lab_pin.sym} 1020 600 0 0 {name=l136 lab=RB}
C {lab_pin.sym} 1060 630 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l138 lab=VSS}
C {nhv.sym} 1300 600 0 0 {name=MO6 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 570 0 0 {name=l139 lab=OK}
C {lab_pin.sym} 1280 600 0 0 {name=l140 lab=VB}
C {lab_pin.sym} 1320 630 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1340 600 0 0 {name=l142 lab=VSS}
C {phv.sym} 1560 600 0 0 {name=MI6P w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1580 570 0 0 {name=l143 lab=OKB}
C {lab_pin.sym} 1540 600 0 0 {name=l144 lab=OK}
C {lab_pin.sym} 1580 630 0 0 {name=l145 lab=VAON}
C {lab_pin.sym} 1600 600 0 0 {name=l146 lab=VAON}
T {okb inverter} 1540 645 0 0 0.12 0.12 {}
C {nhv.sym} 1820 600 0 0 {name=MI6N w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1840 570 0 0 {name=l147 lab=OKB}
C {lab_pin.sym} 1800 600 0 0 {name=l148 lab=OK}
C {lab_pin.sym} 1840 630 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1860 600 0 0 {name=l150 lab=VSS}
C {phv.sym} 2080 600 0 0 {name=ML1P w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2100 570 0 0 {name=l151 lab=TENBC}
C {lab_pin.sym} 2060 600 0 0 {name=l152 lab=TRIM_EN}
C {lab_pin.sym} 2100 630 0 0 {name=l153 lab=VCORE}
C {lab_pin.sym} 2120 600 0 0 {name=l154 lab=VCORE}
T {TRIM_EN inverter on VCORE} 2060 645 0 0 0.12 0.12 {}
C {nhv.sym} 2340 600 0 0 {name=ML1N w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2360 570 0 0 {name=l155 lab=TENBC}
C {lab_pin.sym} 2320 600 0 0 {name=l156 lab=TRIM_EN}
C {lab_pin.sym} 2360 630 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=l158 lab=VSS}
C {nhv.sym} 0 800 0 0 {name=ML2 w=2u l=0.45u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 770 0 0 {name=l159 lab=LSB}
C {lab_pin.sym} -20 800 0 0 {name=l160 lab=TRIM_EN}
C {lab_pin.sym} 20 830 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 40 800 0 0 {name=l162 lab=VSS}
T {TRIM_EN shifter inputs} -20 845 0 0 0.12 0.12 {}
C {nhv.sym} 260 800 0 0 {name=ML3 w=2u l=0.45u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 770 0 0 {name=l163 lab=TEN}
C {lab_pin.sym} 240 800 0 0 {name=l164 lab=TENBC}
C {lab_pin.sym} 280 830 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 300 800 0 0 {name=l166 lab=VSS}
C {phv.sym} 520 800 0 0 {name=ML4 w=0.5u l=4u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 540 770 0 0 {name=l167 lab=LSB}
C {lab_pin.sym} 500 800 0 0 {name=l168 lab=TEN}
C {lab_pin.sym} 540 830 0 0 {name=l169 lab=VAON}
C {lab_pin.sym} 560 800 0 0 {name=l170 lab=VAON}
T {Weak and long so that the inputs overpower the latch, which holds while VCORE is down.} 500 845 0 0 0.12 0.12 {}
C {phv.sym} 780 800 0 0 {name=ML5 w=0.5u l=4u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 800 770 0 0 {name=l171 lab=TEN}
C {lab_pin.sym} 760 800 0 0 {name=l172 lab=LSB}
C {lab_pin.sym} 800 830 0 0 {name=l173 lab=VAON}
C {lab_pin.sym} 820 800 0 0 {name=l174 lab=VAON}
C {nhv.sym} 1040 800 0 0 {name=ML6 w=0.5u l=4u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1060 770 0 0 {name=l175 lab=LSB}
C {lab_pin.sym} 1020 800 0 0 {name=l176 lab=TEN}
C {lab_pin.sym} 1060 830 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1080 800 0 0 {name=l178 lab=VSS}
T {latch NMOS pair} 1020 845 0 0 0.12 0.12 {}
C {nhv.sym} 1300 800 0 0 {name=ML7 w=0.5u l=4u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 770 0 0 {name=l179 lab=TEN}
C {lab_pin.sym} 1280 800 0 0 {name=l180 lab=LSB}
C {lab_pin.sym} 1320 830 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1340 800 0 0 {name=l182 lab=VSS}
C {phv.sym} 1560 800 0 0 {name=MCL1 w=5u l=3u ng=1 m=1 as=1.450p ad=1.450p ps=10.58u pd=10.58u}
C {lab_pin.sym} 1580 770 0 0 {name=l183 lab=LSB}
C {lab_pin.sym} 1540 800 0 0 {name=l184 lab=VAON}
C {lab_pin.sym} 1580 830 0 0 {name=l185 lab=LSB}
C {lab_pin.sym} 1600 800 0 0 {name=l186 lab=LSB}
T {Lifts LSB with a VAON ramp so that TEN starts low.} 1540 845 0 0 0.12 0.12 {}
C {nhv.sym} 1820 800 0 0 {name=MCL2 w=5u l=3u ng=1 m=1 as=1.450p ad=1.450p ps=10.58u pd=10.58u}
C {lab_pin.sym} 1840 770 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1800 800 0 0 {name=l188 lab=TEN}
C {lab_pin.sym} 1840 830 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1860 800 0 0 {name=l190 lab=VSS}
T {TEN hold-down capacitor} 1800 845 0 0 0.12 0.12 {}
C {phv.sym} 2080 800 0 0 {name=MN1 w=2u l=0.45u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2100 770 0 0 {name=l191 lab=n1}
C {lab_pin.sym} 2060 800 0 0 {name=l192 lab=OKB}
C {lab_pin.sym} 2100 830 0 0 {name=l193 lab=VAON}
C {lab_pin.sym} 2120 800 0 0 {name=l194 lab=VAON}
T {NOR2 rst} 2060 845 0 0 0.12 0.12 {}
C {phv.sym} 2340 800 0 0 {name=MN2 w=2u l=0.45u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2360 770 0 0 {name=l195 lab=RST0}
C {lab_pin.sym} 2320 800 0 0 {name=l196 lab=TEN}
C {lab_pin.sym} 2360 830 0 0 {name=l197 lab=n1}
C {lab_pin.sym} 2380 800 0 0 {name=l198 lab=VAON}
C {nhv.sym} 0 1000 0 0 {name=MN3 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 970 0 0 {name=l199 lab=RST0}
C {lab_pin.sym} -20 1000 0 0 {name=l200 lab=OKB}
C {lab_pin.sym} 20 1030 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 40 1000 0 0 {name=l202 lab=VSS}
C {nhv.sym} 260 1000 0 0 {name=MN4 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 280 970 0 0 {name=l203 lab=RST0}
C {lab_pin.sym} 240 1000 0 0 {name=l204 lab=TEN}
C {lab_pin.sym} 280 1030 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 300 1000 0 0 {name=l206 lab=VSS}
C {phv.sym} 520 1000 0 0 {name=MB1P w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 540 970 0 0 {name=l207 lab=RSTB}
C {lab_pin.sym} 500 1000 0 0 {name=l208 lab=RST0}
C {lab_pin.sym} 540 1030 0 0 {name=l209 lab=VAON}
C {lab_pin.sym} 560 1000 0 0 {name=l210 lab=VAON}
T {RST_N buffer} 500 1045 0 0 0.12 0.12 {}
C {nhv.sym} 780 1000 0 0 {name=MB1N w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 800 970 0 0 {name=l211 lab=RSTB}
C {lab_pin.sym} 760 1000 0 0 {name=l212 lab=RST0}
C {lab_pin.sym} 800 1030 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l214 lab=VSS}
C {phv.sym} 1040 1000 0 0 {name=MB2P w=4u l=0.45u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1060 970 0 0 {name=l215 lab=RST_N}
C {lab_pin.sym} 1020 1000 0 0 {name=l216 lab=RSTB}
C {lab_pin.sym} 1060 1030 0 0 {name=l217 lab=VAON}
C {lab_pin.sym} 1080 1000 0 0 {name=l218 lab=VAON}
T {RST_N driver} 1020 1045 0 0 0.12 0.12 {}
C {nhv.sym} 1300 1000 0 0 {name=MB2N w=2u l=0.45u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1320 970 0 0 {name=l219 lab=RST_N}
C {lab_pin.sym} 1280 1000 0 0 {name=l220 lab=RSTB}
C {lab_pin.sym} 1320 1030 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1340 1000 0 0 {name=l222 lab=VSS}
C {phv.sym} 1560 1000 0 0 {name=MH1 w=2u l=0.45u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1580 970 0 0 {name=l223 lab=h1}
C {lab_pin.sym} 1540 1000 0 0 {name=l224 lab=OK}
C {lab_pin.sym} 1580 1030 0 0 {name=l225 lab=VAON}
C {lab_pin.sym} 1600 1000 0 0 {name=l226 lab=VAON}
T {NOR2 hyst} 1540 1045 0 0 0.12 0.12 {}
C {phv.sym} 1820 1000 0 0 {name=MH2 w=2u l=0.45u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1840 970 0 0 {name=l227 lab=HYST}
C {lab_pin.sym} 1800 1000 0 0 {name=l228 lab=TEN}
C {lab_pin.sym} 1840 1030 0 0 {name=l229 lab=h1}
C {lab_pin.sym} 1860 1000 0 0 {name=l230 lab=VAON}
C {nhv.sym} 2080 1000 0 0 {name=MH3 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2100 970 0 0 {name=l231 lab=HYST}
C {lab_pin.sym} 2060 1000 0 0 {name=l232 lab=OK}
C {lab_pin.sym} 2100 1030 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=l234 lab=VSS}
C {nhv.sym} 2340 1000 0 0 {name=MH4 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2360 970 0 0 {name=l235 lab=HYST}
C {lab_pin.sym} 2320 1000 0 0 {name=l236 lab=TEN}
C {lab_pin.sym} 2360 1030 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 2380 1000 0 0 {name=l238 lab=VSS}
C {phv.sym} 0 1200 0 0 {name=MD1P w=1u l=0.45u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 1170 0 0 {name=l239 lab=DET}
C {lab_pin.sym} -20 1200 0 0 {name=l240 lab=OKB}
C {lab_pin.sym} 20 1230 0 0 {name=l241 lab=VCORE}
C {lab_pin.sym} 40 1200 0 0 {name=l242 lab=VCORE}
T {Runs on VCORE with its gate at VAON levels, which the hv devices allow.} -20 1245 0 0 0.12 0.12 {}
C {nhv.sym} 260 1200 0 0 {name=MD1N w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 280 1170 0 0 {name=l243 lab=DET}
C {lab_pin.sym} 240 1200 0 0 {name=l244 lab=OKB}
C {lab_pin.sym} 280 1230 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 300 1200 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l247 lab=RST_N}
C {lab_pin.sym} 520 1230 0 0 {name=l248 lab=VSS}
T {RST_N wire, about 200 um to the macro's edge} 500 1245 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l249 lab=DET}
C {lab_pin.sym} 780 1230 0 0 {name=l250 lab=VSS}
T {DET wire to the macro's edge} 760 1245 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l251 lab=HYST}
C {lab_pin.sym} 1040 1230 0 0 {name=l252 lab=VSS}
T {HYST wire to the comparator} 1020 1245 0 0 0.12 0.12 {}
C {phv.sym} 0 1400 0 0 {name=MO0 w=4u l=0.45u ng=1 m=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u}
C {lab_pin.sym} 20 1370 0 0 {name=l901 lab=o0}
C {lab_pin.sym} -20 1400 0 0 {name=l902 lab=AONB}
C {lab_pin.sym} 20 1430 0 0 {name=l903 lab=VAON}
C {lab_pin.sym} 40 1400 0 0 {name=l904 lab=VAON}
T {NOR4 ok, aon_ok leg} -20 1445 0 0 0.12 0.12 {}
C {nhv.sym} 260 1400 0 0 {name=MO7 w=0.5u l=0.45u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 280 1370 0 0 {name=l905 lab=OK}
C {lab_pin.sym} 240 1400 0 0 {name=l906 lab=AONB}
C {lab_pin.sym} 280 1430 0 0 {name=l907 lab=VSS}
C {lab_pin.sym} 300 1400 0 0 {name=l908 lab=VSS}
C {phv.sym} 520 1400 0 0 {name=MA1 w=1u l=4u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 540 1370 0 0 {name=l909 lab=a1}
C {lab_pin.sym} 500 1400 0 0 {name=l910 lab=a1}
C {lab_pin.sym} 540 1430 0 0 {name=l911 lab=VAON}
C {lab_pin.sym} 560 1400 0 0 {name=l912 lab=VAON}
T {aon_ok diodes, own n-wells} 500 1445 0 0 0.12 0.12 {}
C {phv.sym} 780 1400 0 0 {name=MA2 w=1u l=4u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 800 1370 0 0 {name=l913 lab=a0}
C {lab_pin.sym} 760 1400 0 0 {name=l914 lab=a0}
C {lab_pin.sym} 800 1430 0 0 {name=l915 lab=a1}
C {lab_pin.sym} 820 1400 0 0 {name=l916 lab=a1}
C {nhv.sym} 1040 1400 0 0 {name=MAS1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1060 1370 0 0 {name=l917 lab=A}
C {lab_pin.sym} 1020 1400 0 0 {name=l918 lab=NB}
C {lab_pin.sym} 1060 1430 0 0 {name=l919 lab=a2}
C {lab_pin.sym} 1080 1400 0 0 {name=l920 lab=VSS}
T {aon_ok sink, IU/4} 1020 1445 0 0 0.12 0.12 {}
C {nhv.sym} 1300 1400 0 0 {name=MAS2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1320 1370 0 0 {name=l921 lab=a2}
C {lab_pin.sym} 1280 1400 0 0 {name=l922 lab=NB}
C {lab_pin.sym} 1320 1430 0 0 {name=l923 lab=a3}
C {lab_pin.sym} 1340 1400 0 0 {name=l924 lab=VSS}
C {nhv.sym} 1560 1400 0 0 {name=MAS3 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1580 1370 0 0 {name=l925 lab=a3}
C {lab_pin.sym} 1540 1400 0 0 {name=l926 lab=NB}
C {lab_pin.sym} 1580 1430 0 0 {name=l927 lab=a4}
C {lab_pin.sym} 1600 1400 0 0 {name=l928 lab=VSS}
C {nhv.sym} 1820 1400 0 0 {name=MAS4 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1840 1370 0 0 {name=l929 lab=a4}
C {lab_pin.sym} 1800 1400 0 0 {name=l930 lab=NB}
C {lab_pin.sym} 1840 1430 0 0 {name=l931 lab=VSS}
C {lab_pin.sym} 1860 1400 0 0 {name=l932 lab=VSS}
C {nhv.sym} 0 1700 0 0 {name=MAD w=1u l=2u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 1670 0 0 {name=l933 lab=AONB}
C {lab_pin.sym} -20 1700 0 0 {name=l934 lab=A}
C {lab_pin.sym} 20 1730 0 0 {name=l935 lab=VSS}
C {lab_pin.sym} 40 1700 0 0 {name=l936 lab=VSS}
T {aon_ok detector} -20 1745 0 0 0.12 0.12 {}
C {phv.sym} 260 1700 0 0 {name=MAL1 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 280 1670 0 0 {name=l937 lab=AONB}
C {lab_pin.sym} 240 1700 0 0 {name=l938 lab=PB}
C {lab_pin.sym} 280 1730 0 0 {name=l939 lab=b2}
C {lab_pin.sym} 300 1700 0 0 {name=l940 lab=VAON}
T {aon_ok load, IU/4} 240 1745 0 0 0.12 0.12 {}
C {phv.sym} 520 1700 0 0 {name=MAL2 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 540 1670 0 0 {name=l941 lab=b2}
C {lab_pin.sym} 500 1700 0 0 {name=l942 lab=PB}
C {lab_pin.sym} 540 1730 0 0 {name=l943 lab=b3}
C {lab_pin.sym} 560 1700 0 0 {name=l944 lab=VAON}
C {phv.sym} 780 1700 0 0 {name=MAL3 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 800 1670 0 0 {name=l945 lab=b3}
C {lab_pin.sym} 760 1700 0 0 {name=l946 lab=PB}
C {lab_pin.sym} 800 1730 0 0 {name=l947 lab=b4}
C {lab_pin.sym} 820 1700 0 0 {name=l948 lab=VAON}
C {phv.sym} 1040 1700 0 0 {name=MAL4 w=2u l=8u ng=1 m=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1060 1670 0 0 {name=l949 lab=b4}
C {lab_pin.sym} 1020 1700 0 0 {name=l950 lab=PB}
C {lab_pin.sym} 1060 1730 0 0 {name=l951 lab=VAON}
C {lab_pin.sym} 1080 1700 0 0 {name=l952 lab=VAON}
C {phv.sym} 1300 1700 0 0 {name=MCA w=10u l=5u ng=1 m=1 as=2.900p ad=2.900p ps=20.58u pd=20.58u}
C {lab_pin.sym} 1320 1670 0 0 {name=l953 lab=AONB}
C {lab_pin.sym} 1280 1700 0 0 {name=l954 lab=VAON}
C {lab_pin.sym} 1320 1730 0 0 {name=l955 lab=AONB}
C {lab_pin.sym} 1340 1700 0 0 {name=l956 lab=AONB}
T {Lifts AONB with a VAON ramp so that aon_ok starts false.} 1280 1745 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1700 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 1670 0 0 {name=l957 lab=A}
C {lab_pin.sym} 1560 1730 0 0 {name=l958 lab=VSS}
T {A wire} 1540 1745 0 0 0.12 0.12 {}
C {phv.sym} 0 2000 0 0 {name=MK1 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 20 1970 0 0 {name=l5001 lab=k1}
C {lab_pin.sym} -20 2000 0 0 {name=l5002 lab=k1}
C {lab_pin.sym} 20 2030 0 0 {name=l5003 lab=VAON}
C {lab_pin.sym} 40 2000 0 0 {name=l5004 lab=VAON}
T {bias chain, own n-wells} -20 2045 0 0 0.12 0.12 {}
C {phv.sym} 260 2000 0 0 {name=MK2 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 280 1970 0 0 {name=l5005 lab=k2}
C {lab_pin.sym} 240 2000 0 0 {name=l5006 lab=k2}
C {lab_pin.sym} 280 2030 0 0 {name=l5007 lab=k1}
C {lab_pin.sym} 300 2000 0 0 {name=l5008 lab=k1}
C {phv.sym} 520 2000 0 0 {name=MK3 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 540 1970 0 0 {name=l5009 lab=k3}
C {lab_pin.sym} 500 2000 0 0 {name=l5010 lab=k3}
C {lab_pin.sym} 540 2030 0 0 {name=l5011 lab=k2}
C {lab_pin.sym} 560 2000 0 0 {name=l5012 lab=k2}
C {phv.sym} 780 2000 0 0 {name=MK4 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 800 1970 0 0 {name=l5013 lab=VSS}
C {lab_pin.sym} 760 2000 0 0 {name=l5014 lab=VSS}
C {lab_pin.sym} 800 2030 0 0 {name=l5015 lab=k3}
C {lab_pin.sym} 820 2000 0 0 {name=l5016 lab=k3}
C {phv.sym} 1040 2200 0 0 {name=MA3 w=1u l=4u ng=1 m=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1060 2170 0 0 {name=l5033 lab=A}
C {lab_pin.sym} 1020 2200 0 0 {name=l5034 lab=A}
C {lab_pin.sym} 1060 2230 0 0 {name=l5035 lab=a0}
C {lab_pin.sym} 1080 2200 0 0 {name=l5036 lab=a0}
T {third aon_ok diode} 1020 2245 0 0 0.12 0.12 {}
C {phv.sym} 1040 2000 0 0 {name=MKR w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 1060 1970 0 0 {name=l5001 lab=R}
C {lab_pin.sym} 1020 2000 0 0 {name=l5002 lab=k1}
C {lab_pin.sym} 1060 2030 0 0 {name=l5003 lab=VAON}
C {lab_pin.sym} 1080 2000 0 0 {name=l5004 lab=VAON}
T {ref_ok pull-up} 1020 2045 0 0 0.12 0.12 {}
C {phv.sym} 0 2200 0 0 {name=MKV1 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 20 2170 0 0 {name=l5005 lab=kv1}
C {lab_pin.sym} -20 2200 0 0 {name=l5006 lab=k1}
C {lab_pin.sym} 20 2230 0 0 {name=l5007 lab=VAON}
C {lab_pin.sym} 40 2200 0 0 {name=l5008 lab=VAON}
T {vref_ok pull-up, quarter copy} -20 2245 0 0 0.12 0.12 {}
C {phv.sym} 260 2200 0 0 {name=MKV2 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 280 2170 0 0 {name=l5009 lab=kv2}
C {lab_pin.sym} 240 2200 0 0 {name=l5010 lab=k1}
C {lab_pin.sym} 280 2230 0 0 {name=l5011 lab=kv1}
C {lab_pin.sym} 300 2200 0 0 {name=l5012 lab=VAON}
C {phv.sym} 520 2200 0 0 {name=MKV3 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 540 2170 0 0 {name=l5013 lab=kv3}
C {lab_pin.sym} 500 2200 0 0 {name=l5014 lab=k1}
C {lab_pin.sym} 540 2230 0 0 {name=l5015 lab=kv2}
C {lab_pin.sym} 560 2200 0 0 {name=l5016 lab=VAON}
C {phv.sym} 780 2200 0 0 {name=MKV4 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 800 2170 0 0 {name=l5017 lab=V}
C {lab_pin.sym} 760 2200 0 0 {name=l5018 lab=k1}
C {lab_pin.sym} 800 2230 0 0 {name=l5019 lab=kv3}
C {lab_pin.sym} 820 2200 0 0 {name=l5020 lab=VAON}

C {phv.sym} 1300 2200 0 0 {name=MCV w=10u l=5u ng=1 m=1 as=2.900p ad=2.900p ps=20.58u pd=20.58u}
C {lab_pin.sym} 1320 2170 0 0 {name=l5021 lab=V}
C {lab_pin.sym} 1280 2200 0 0 {name=l5022 lab=VAON}
C {lab_pin.sym} 1320 2230 0 0 {name=l5023 lab=V}
C {lab_pin.sym} 1340 2200 0 0 {name=l5024 lab=V}
T {Lifts V with a VAON ramp so that vref_ok reads VREF missing until VREF pulls V down.} 1280 2245 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2200 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 0 {name=l5037 lab=V}
C {lab_pin.sym} 1560 2230 0 0 {name=l5038 lab=VSS}
T {V load, estimated from MCV's n-well (some 100 um2, 40 um of edge) and the wire} 1540 2245 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2200 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l5039 lab=AONB}
C {lab_pin.sym} 1820 2230 0 0 {name=l5040 lab=VSS}
T {AONB load, estimated from MCA's n-well as for V} 1800 2245 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 2080 2200 0 0 {name=CW8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2080 2170 0 0 {name=l5041 lab=LSB}
C {lab_pin.sym} 2080 2230 0 0 {name=l5042 lab=VSS}
T {LSB load, estimated from MCL1's n-well (some 50 um2, 30 um of edge) and the wire} 2060 2245 0 0 0.12 0.12 {}
C {nhv.sym} 0 2400 0 0 {name=MVS1 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 2370 0 0 {name=l6001 lab=VREF}
C {lab_pin.sym} -20 2400 0 0 {name=l6002 lab=NB}
C {lab_pin.sym} 20 2430 0 0 {name=l6003 lab=vs1}
C {lab_pin.sym} 40 2400 0 0 {name=l6004 lab=VSS}
T {VREF sink, about IU/50: ten 0.5u/8u in series against the 2u/8u unit} -20 2445 0 0 0.12 0.12 {}
T {Pulls an open VREF pin below vref_ok's threshold, so RST_N asserts. 1 nA drops 10 uV across the source's 10 kohm.} 240 2445 0 0 0.12 0.12 {}
C {nhv.sym} 260 2400 0 0 {name=MVS2 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 280 2370 0 0 {name=l6005 lab=vs1}
C {lab_pin.sym} 240 2400 0 0 {name=l6006 lab=NB}
C {lab_pin.sym} 280 2430 0 0 {name=l6007 lab=vs2}
C {lab_pin.sym} 300 2400 0 0 {name=l6008 lab=VSS}
C {nhv.sym} 520 2400 0 0 {name=MVS3 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 540 2370 0 0 {name=l6009 lab=vs2}
C {lab_pin.sym} 500 2400 0 0 {name=l6010 lab=NB}
C {lab_pin.sym} 540 2430 0 0 {name=l6011 lab=vs3}
C {lab_pin.sym} 560 2400 0 0 {name=l6012 lab=VSS}
C {nhv.sym} 780 2400 0 0 {name=MVS4 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 800 2370 0 0 {name=l6013 lab=vs3}
C {lab_pin.sym} 760 2400 0 0 {name=l6014 lab=NB}
C {lab_pin.sym} 800 2430 0 0 {name=l6015 lab=vs4}
C {lab_pin.sym} 820 2400 0 0 {name=l6016 lab=VSS}
C {nhv.sym} 1040 2400 0 0 {name=MVS5 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1060 2370 0 0 {name=l6017 lab=vs4}
C {lab_pin.sym} 1020 2400 0 0 {name=l6018 lab=NB}
C {lab_pin.sym} 1060 2430 0 0 {name=l6019 lab=vs5}
C {lab_pin.sym} 1080 2400 0 0 {name=l6020 lab=VSS}
C {nhv.sym} 1300 2400 0 0 {name=MVS6 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 2370 0 0 {name=l6021 lab=vs5}
C {lab_pin.sym} 1280 2400 0 0 {name=l6022 lab=NB}
C {lab_pin.sym} 1320 2430 0 0 {name=l6023 lab=vs6}
C {lab_pin.sym} 1340 2400 0 0 {name=l6024 lab=VSS}
C {nhv.sym} 1560 2400 0 0 {name=MVS7 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1580 2370 0 0 {name=l6025 lab=vs6}
C {lab_pin.sym} 1540 2400 0 0 {name=l6026 lab=NB}
C {lab_pin.sym} 1580 2430 0 0 {name=l6027 lab=vs7}
C {lab_pin.sym} 1600 2400 0 0 {name=l6028 lab=VSS}
C {nhv.sym} 1820 2400 0 0 {name=MVS8 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1840 2370 0 0 {name=l6029 lab=vs7}
C {lab_pin.sym} 1800 2400 0 0 {name=l6030 lab=NB}
C {lab_pin.sym} 1840 2430 0 0 {name=l6031 lab=vs8}
C {lab_pin.sym} 1860 2400 0 0 {name=l6032 lab=VSS}
C {nhv.sym} 2080 2400 0 0 {name=MVS9 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2100 2370 0 0 {name=l6033 lab=vs8}
C {lab_pin.sym} 2060 2400 0 0 {name=l6034 lab=NB}
C {lab_pin.sym} 2100 2430 0 0 {name=l6035 lab=vs9}
C {lab_pin.sym} 2120 2400 0 0 {name=l6036 lab=VSS}
C {nhv.sym} 2340 2400 0 0 {name=MVS10 w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2360 2370 0 0 {name=l6037 lab=vs9}
C {lab_pin.sym} 2320 2400 0 0 {name=l6038 lab=NB}
C {lab_pin.sym} 2360 2430 0 0 {name=l6039 lab=VSS}
C {lab_pin.sym} 2380 2400 0 0 {name=l6040 lab=VSS}
