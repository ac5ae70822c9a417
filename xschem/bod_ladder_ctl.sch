v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -1200 0 0 {name=p1 lab=VAON}
C {iopin.sym} -900 -1170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -1140 0 0 {name=p3 lab=VCORE}
C {ipin.sym} -900 -1110 0 0 {name=p4 lab=PB}
C {ipin.sym} -900 -1080 0 0 {name=p5 lab=NB}
C {ipin.sym} -900 -1050 0 0 {name=p6 lab=T5}
C {ipin.sym} -900 -1020 0 0 {name=p7 lab=T4}
C {ipin.sym} -900 -990 0 0 {name=p8 lab=T3}
C {ipin.sym} -900 -960 0 0 {name=p9 lab=T2}
C {ipin.sym} -900 -930 0 0 {name=p10 lab=T1}
C {ipin.sym} -900 -900 0 0 {name=p11 lab=T0}
C {ipin.sym} -900 -870 0 0 {name=p12 lab=TRIM_EN}
C {opin.sym} -900 -840 0 0 {name=p13 lab=D5}
C {opin.sym} -900 -810 0 0 {name=p14 lab=D4}
C {opin.sym} -900 -780 0 0 {name=p15 lab=D3}
C {opin.sym} -900 -750 0 0 {name=p16 lab=D2}
C {opin.sym} -900 -720 0 0 {name=p17 lab=D1}
C {opin.sym} -900 -690 0 0 {name=p18 lab=D0}
C {opin.sym} -900 -660 0 0 {name=p19 lab=DB5}
C {opin.sym} -900 -630 0 0 {name=p20 lab=DB4}
C {opin.sym} -900 -600 0 0 {name=p21 lab=DB3}
C {opin.sym} -900 -570 0 0 {name=p22 lab=DB2}
C {opin.sym} -900 -540 0 0 {name=p23 lab=DB1}
C {opin.sym} -900 -510 0 0 {name=p24 lab=DB0}
C {opin.sym} -900 -480 0 0 {name=p25 lab=LIN}
C {iopin.sym} -900 -450 0 0 {name=p26 lab=SNK}
C {iopin.sym} -900 -420 0 0 {name=p27 lab=DUMP}
T {bod_ladder_ctl: ladder bias and control} -900 -1600 0 0 0.3 0.3 {}
T {Typed out by scripts/bod_ladder_ctl_sch.tcl; edit the script, not this file.} -900 -1565 0 0 0.15 0.15 {}
T {IR source} -40 -1100 0 0 0.2 0.2 {}
C {phv.sym} 0 -1000 0 0 {name=MPIR1 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 lab=LIN}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -970 0 1 {name=l3 lab=VAON}
C {lab_pin.sym} 40 -1000 0 1 {name=l4 lab=VAON}
C {phv.sym} 0 -900 0 0 {name=MPIR2 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -930 0 1 {name=l5 lab=LIN}
C {lab_pin.sym} -20 -900 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 20 -870 0 1 {name=l7 lab=VAON}
C {lab_pin.sym} 40 -900 0 1 {name=l8 lab=VAON}
T {half-scale sink} -40 -700 0 0 0.2 0.2 {}
C {nhv.sym} 0 -600 0 0 {name=MNSNK w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -630 0 1 {name=l9 lab=SNK}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 20 -570 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 40 -600 0 1 {name=l12 lab=VSS}
T {trim offset sink} -40 -400 0 0 0.2 0.2 {}
C {nhv.sym} 0 -300 0 0 {name=MNTSW w=1u l=2u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=SNK}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=TEH}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=TS0}
C {lab_pin.sym} 40 -300 0 1 {name=l16 lab=VSS}
T {offset switch} 60 -310 0 0 0.15 0.15 {}
C {nhv.sym} 0 -200 0 0 {name=MNTS_1 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=TS0}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=TS1}
C {lab_pin.sym} 40 -200 0 1 {name=l20 lab=VSS}
T {64 units in series, IU/64} 60 -210 0 0 0.15 0.15 {}
C {nhv.sym} 0 -100 0 0 {name=MNTS_2 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=TS1}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=TS2}
C {lab_pin.sym} 40 -100 0 1 {name=l24 lab=VSS}
C {nhv.sym} 0 0 0 0 {name=MNTS_3 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=TS2}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=TS3}
C {lab_pin.sym} 40 0 0 1 {name=l28 lab=VSS}
C {nhv.sym} 0 100 0 0 {name=MNTS_4 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 70 0 1 {name=l29 lab=TS3}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 20 130 0 1 {name=l31 lab=TS4}
C {lab_pin.sym} 40 100 0 1 {name=l32 lab=VSS}
C {nhv.sym} 0 200 0 0 {name=MNTS_5 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=TS4}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=TS5}
C {lab_pin.sym} 40 200 0 1 {name=l36 lab=VSS}
C {nhv.sym} 0 300 0 0 {name=MNTS_6 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=TS5}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=TS6}
C {lab_pin.sym} 40 300 0 1 {name=l40 lab=VSS}
C {nhv.sym} 0 400 0 0 {name=MNTS_7 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=TS6}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=TS7}
C {lab_pin.sym} 40 400 0 1 {name=l44 lab=VSS}
C {nhv.sym} 0 500 0 0 {name=MNTS_8 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=TS7}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=TS8}
C {lab_pin.sym} 40 500 0 1 {name=l48 lab=VSS}
C {nhv.sym} 0 600 0 0 {name=MNTS_9 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=TS8}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=TS9}
C {lab_pin.sym} 40 600 0 1 {name=l52 lab=VSS}
C {nhv.sym} 0 700 0 0 {name=MNTS_10 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 670 0 1 {name=l53 lab=TS9}
C {lab_pin.sym} -20 700 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 20 730 0 1 {name=l55 lab=TS10}
C {lab_pin.sym} 40 700 0 1 {name=l56 lab=VSS}
C {nhv.sym} 0 800 0 0 {name=MNTS_11 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=TS10}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=TS11}
C {lab_pin.sym} 40 800 0 1 {name=l60 lab=VSS}
C {nhv.sym} 0 900 0 0 {name=MNTS_12 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=TS11}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=TS12}
C {lab_pin.sym} 40 900 0 1 {name=l64 lab=VSS}
C {nhv.sym} 0 1000 0 0 {name=MNTS_13 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=TS12}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=TS13}
C {lab_pin.sym} 40 1000 0 1 {name=l68 lab=VSS}
C {nhv.sym} 0 1100 0 0 {name=MNTS_14 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 1070 0 1 {name=l69 lab=TS13}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 20 1130 0 1 {name=l71 lab=TS14}
C {lab_pin.sym} 40 1100 0 1 {name=l72 lab=VSS}
C {nhv.sym} 0 1200 0 0 {name=MNTS_15 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 1170 0 1 {name=l73 lab=TS14}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 20 1230 0 1 {name=l75 lab=TS15}
C {lab_pin.sym} 40 1200 0 1 {name=l76 lab=VSS}
C {nhv.sym} 0 1300 0 0 {name=MNTS_16 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 1270 0 1 {name=l77 lab=TS15}
C {lab_pin.sym} -20 1300 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 20 1330 0 1 {name=l79 lab=TS16}
C {lab_pin.sym} 40 1300 0 1 {name=l80 lab=VSS}
C {nhv.sym} 800 -200 0 0 {name=MNTS_17 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 -230 0 1 {name=l81 lab=TS16}
C {lab_pin.sym} 780 -200 0 0 {name=l82 lab=NB}
C {lab_pin.sym} 820 -170 0 1 {name=l83 lab=TS17}
C {lab_pin.sym} 840 -200 0 1 {name=l84 lab=VSS}
C {nhv.sym} 800 -100 0 0 {name=MNTS_18 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 -130 0 1 {name=l85 lab=TS17}
C {lab_pin.sym} 780 -100 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 820 -70 0 1 {name=l87 lab=TS18}
C {lab_pin.sym} 840 -100 0 1 {name=l88 lab=VSS}
C {nhv.sym} 800 0 0 0 {name=MNTS_19 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 -30 0 1 {name=l89 lab=TS18}
C {lab_pin.sym} 780 0 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l91 lab=TS19}
C {lab_pin.sym} 840 0 0 1 {name=l92 lab=VSS}
C {nhv.sym} 800 100 0 0 {name=MNTS_20 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 70 0 1 {name=l93 lab=TS19}
C {lab_pin.sym} 780 100 0 0 {name=l94 lab=NB}
C {lab_pin.sym} 820 130 0 1 {name=l95 lab=TS20}
C {lab_pin.sym} 840 100 0 1 {name=l96 lab=VSS}
C {nhv.sym} 800 200 0 0 {name=MNTS_21 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 170 0 1 {name=l97 lab=TS20}
C {lab_pin.sym} 780 200 0 0 {name=l98 lab=NB}
C {lab_pin.sym} 820 230 0 1 {name=l99 lab=TS21}
C {lab_pin.sym} 840 200 0 1 {name=l100 lab=VSS}
C {nhv.sym} 800 300 0 0 {name=MNTS_22 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 270 0 1 {name=l101 lab=TS21}
C {lab_pin.sym} 780 300 0 0 {name=l102 lab=NB}
C {lab_pin.sym} 820 330 0 1 {name=l103 lab=TS22}
C {lab_pin.sym} 840 300 0 1 {name=l104 lab=VSS}
C {nhv.sym} 800 400 0 0 {name=MNTS_23 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 370 0 1 {name=l105 lab=TS22}
C {lab_pin.sym} 780 400 0 0 {name=l106 lab=NB}
C {lab_pin.sym} 820 430 0 1 {name=l107 lab=TS23}
C {lab_pin.sym} 840 400 0 1 {name=l108 lab=VSS}
C {nhv.sym} 800 500 0 0 {name=MNTS_24 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 470 0 1 {name=l109 lab=TS23}
C {lab_pin.sym} 780 500 0 0 {name=l110 lab=NB}
C {lab_pin.sym} 820 530 0 1 {name=l111 lab=TS24}
C {lab_pin.sym} 840 500 0 1 {name=l112 lab=VSS}
C {nhv.sym} 800 600 0 0 {name=MNTS_25 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=TS24}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=NB}
C {lab_pin.sym} 820 630 0 1 {name=l115 lab=TS25}
C {lab_pin.sym} 840 600 0 1 {name=l116 lab=VSS}
C {nhv.sym} 800 700 0 0 {name=MNTS_26 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 670 0 1 {name=l117 lab=TS25}
C {lab_pin.sym} 780 700 0 0 {name=l118 lab=NB}
C {lab_pin.sym} 820 730 0 1 {name=l119 lab=TS26}
C {lab_pin.sym} 840 700 0 1 {name=l120 lab=VSS}
C {nhv.sym} 800 800 0 0 {name=MNTS_27 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 770 0 1 {name=l121 lab=TS26}
C {lab_pin.sym} 780 800 0 0 {name=l122 lab=NB}
C {lab_pin.sym} 820 830 0 1 {name=l123 lab=TS27}
C {lab_pin.sym} 840 800 0 1 {name=l124 lab=VSS}
C {nhv.sym} 800 900 0 0 {name=MNTS_28 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 870 0 1 {name=l125 lab=TS27}
C {lab_pin.sym} 780 900 0 0 {name=l126 lab=NB}
C {lab_pin.sym} 820 930 0 1 {name=l127 lab=TS28}
C {lab_pin.sym} 840 900 0 1 {name=l128 lab=VSS}
C {nhv.sym} 800 1000 0 0 {name=MNTS_29 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=TS28}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=NB}
C {lab_pin.sym} 820 1030 0 1 {name=l131 lab=TS29}
C {lab_pin.sym} 840 1000 0 1 {name=l132 lab=VSS}
C {nhv.sym} 800 1100 0 0 {name=MNTS_30 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 1070 0 1 {name=l133 lab=TS29}
C {lab_pin.sym} 780 1100 0 0 {name=l134 lab=NB}
C {lab_pin.sym} 820 1130 0 1 {name=l135 lab=TS30}
C {lab_pin.sym} 840 1100 0 1 {name=l136 lab=VSS}
C {nhv.sym} 800 1200 0 0 {name=MNTS_31 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 1170 0 1 {name=l137 lab=TS30}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=NB}
C {lab_pin.sym} 820 1230 0 1 {name=l139 lab=TS31}
C {lab_pin.sym} 840 1200 0 1 {name=l140 lab=VSS}
C {nhv.sym} 800 1300 0 0 {name=MNTS_32 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 1270 0 1 {name=l141 lab=TS31}
C {lab_pin.sym} 780 1300 0 0 {name=l142 lab=NB}
C {lab_pin.sym} 820 1330 0 1 {name=l143 lab=TS32}
C {lab_pin.sym} 840 1300 0 1 {name=l144 lab=VSS}
C {nhv.sym} 1600 -200 0 0 {name=MNTS_33 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 -230 0 1 {name=l145 lab=TS32}
C {lab_pin.sym} 1580 -200 0 0 {name=l146 lab=NB}
C {lab_pin.sym} 1620 -170 0 1 {name=l147 lab=TS33}
C {lab_pin.sym} 1640 -200 0 1 {name=l148 lab=VSS}
C {nhv.sym} 1600 -100 0 0 {name=MNTS_34 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 -130 0 1 {name=l149 lab=TS33}
C {lab_pin.sym} 1580 -100 0 0 {name=l150 lab=NB}
C {lab_pin.sym} 1620 -70 0 1 {name=l151 lab=TS34}
C {lab_pin.sym} 1640 -100 0 1 {name=l152 lab=VSS}
C {nhv.sym} 1600 0 0 0 {name=MNTS_35 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 -30 0 1 {name=l153 lab=TS34}
C {lab_pin.sym} 1580 0 0 0 {name=l154 lab=NB}
C {lab_pin.sym} 1620 30 0 1 {name=l155 lab=TS35}
C {lab_pin.sym} 1640 0 0 1 {name=l156 lab=VSS}
C {nhv.sym} 1600 100 0 0 {name=MNTS_36 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 70 0 1 {name=l157 lab=TS35}
C {lab_pin.sym} 1580 100 0 0 {name=l158 lab=NB}
C {lab_pin.sym} 1620 130 0 1 {name=l159 lab=TS36}
C {lab_pin.sym} 1640 100 0 1 {name=l160 lab=VSS}
C {nhv.sym} 1600 200 0 0 {name=MNTS_37 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 170 0 1 {name=l161 lab=TS36}
C {lab_pin.sym} 1580 200 0 0 {name=l162 lab=NB}
C {lab_pin.sym} 1620 230 0 1 {name=l163 lab=TS37}
C {lab_pin.sym} 1640 200 0 1 {name=l164 lab=VSS}
C {nhv.sym} 1600 300 0 0 {name=MNTS_38 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 270 0 1 {name=l165 lab=TS37}
C {lab_pin.sym} 1580 300 0 0 {name=l166 lab=NB}
C {lab_pin.sym} 1620 330 0 1 {name=l167 lab=TS38}
C {lab_pin.sym} 1640 300 0 1 {name=l168 lab=VSS}
C {nhv.sym} 1600 400 0 0 {name=MNTS_39 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 370 0 1 {name=l169 lab=TS38}
C {lab_pin.sym} 1580 400 0 0 {name=l170 lab=NB}
C {lab_pin.sym} 1620 430 0 1 {name=l171 lab=TS39}
C {lab_pin.sym} 1640 400 0 1 {name=l172 lab=VSS}
C {nhv.sym} 1600 500 0 0 {name=MNTS_40 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 470 0 1 {name=l173 lab=TS39}
C {lab_pin.sym} 1580 500 0 0 {name=l174 lab=NB}
C {lab_pin.sym} 1620 530 0 1 {name=l175 lab=TS40}
C {lab_pin.sym} 1640 500 0 1 {name=l176 lab=VSS}
C {nhv.sym} 1600 600 0 0 {name=MNTS_41 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 570 0 1 {name=l177 lab=TS40}
C {lab_pin.sym} 1580 600 0 0 {name=l178 lab=NB}
C {lab_pin.sym} 1620 630 0 1 {name=l179 lab=TS41}
C {lab_pin.sym} 1640 600 0 1 {name=l180 lab=VSS}
C {nhv.sym} 1600 700 0 0 {name=MNTS_42 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 670 0 1 {name=l181 lab=TS41}
C {lab_pin.sym} 1580 700 0 0 {name=l182 lab=NB}
C {lab_pin.sym} 1620 730 0 1 {name=l183 lab=TS42}
C {lab_pin.sym} 1640 700 0 1 {name=l184 lab=VSS}
C {nhv.sym} 1600 800 0 0 {name=MNTS_43 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 770 0 1 {name=l185 lab=TS42}
C {lab_pin.sym} 1580 800 0 0 {name=l186 lab=NB}
C {lab_pin.sym} 1620 830 0 1 {name=l187 lab=TS43}
C {lab_pin.sym} 1640 800 0 1 {name=l188 lab=VSS}
C {nhv.sym} 1600 900 0 0 {name=MNTS_44 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 870 0 1 {name=l189 lab=TS43}
C {lab_pin.sym} 1580 900 0 0 {name=l190 lab=NB}
C {lab_pin.sym} 1620 930 0 1 {name=l191 lab=TS44}
C {lab_pin.sym} 1640 900 0 1 {name=l192 lab=VSS}
C {nhv.sym} 1600 1000 0 0 {name=MNTS_45 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 970 0 1 {name=l193 lab=TS44}
C {lab_pin.sym} 1580 1000 0 0 {name=l194 lab=NB}
C {lab_pin.sym} 1620 1030 0 1 {name=l195 lab=TS45}
C {lab_pin.sym} 1640 1000 0 1 {name=l196 lab=VSS}
C {nhv.sym} 1600 1100 0 0 {name=MNTS_46 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 1070 0 1 {name=l197 lab=TS45}
C {lab_pin.sym} 1580 1100 0 0 {name=l198 lab=NB}
C {lab_pin.sym} 1620 1130 0 1 {name=l199 lab=TS46}
C {lab_pin.sym} 1640 1100 0 1 {name=l200 lab=VSS}
C {nhv.sym} 1600 1200 0 0 {name=MNTS_47 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 1170 0 1 {name=l201 lab=TS46}
C {lab_pin.sym} 1580 1200 0 0 {name=l202 lab=NB}
C {lab_pin.sym} 1620 1230 0 1 {name=l203 lab=TS47}
C {lab_pin.sym} 1640 1200 0 1 {name=l204 lab=VSS}
C {nhv.sym} 1600 1300 0 0 {name=MNTS_48 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 1270 0 1 {name=l205 lab=TS47}
C {lab_pin.sym} 1580 1300 0 0 {name=l206 lab=NB}
C {lab_pin.sym} 1620 1330 0 1 {name=l207 lab=TS48}
C {lab_pin.sym} 1640 1300 0 1 {name=l208 lab=VSS}
C {nhv.sym} 2400 -200 0 0 {name=MNTS_49 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 -230 0 1 {name=l209 lab=TS48}
C {lab_pin.sym} 2380 -200 0 0 {name=l210 lab=NB}
C {lab_pin.sym} 2420 -170 0 1 {name=l211 lab=TS49}
C {lab_pin.sym} 2440 -200 0 1 {name=l212 lab=VSS}
C {nhv.sym} 2400 -100 0 0 {name=MNTS_50 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 -130 0 1 {name=l213 lab=TS49}
C {lab_pin.sym} 2380 -100 0 0 {name=l214 lab=NB}
C {lab_pin.sym} 2420 -70 0 1 {name=l215 lab=TS50}
C {lab_pin.sym} 2440 -100 0 1 {name=l216 lab=VSS}
C {nhv.sym} 2400 0 0 0 {name=MNTS_51 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 -30 0 1 {name=l217 lab=TS50}
C {lab_pin.sym} 2380 0 0 0 {name=l218 lab=NB}
C {lab_pin.sym} 2420 30 0 1 {name=l219 lab=TS51}
C {lab_pin.sym} 2440 0 0 1 {name=l220 lab=VSS}
C {nhv.sym} 2400 100 0 0 {name=MNTS_52 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 70 0 1 {name=l221 lab=TS51}
C {lab_pin.sym} 2380 100 0 0 {name=l222 lab=NB}
C {lab_pin.sym} 2420 130 0 1 {name=l223 lab=TS52}
C {lab_pin.sym} 2440 100 0 1 {name=l224 lab=VSS}
C {nhv.sym} 2400 200 0 0 {name=MNTS_53 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 170 0 1 {name=l225 lab=TS52}
C {lab_pin.sym} 2380 200 0 0 {name=l226 lab=NB}
C {lab_pin.sym} 2420 230 0 1 {name=l227 lab=TS53}
C {lab_pin.sym} 2440 200 0 1 {name=l228 lab=VSS}
C {nhv.sym} 2400 300 0 0 {name=MNTS_54 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 270 0 1 {name=l229 lab=TS53}
C {lab_pin.sym} 2380 300 0 0 {name=l230 lab=NB}
C {lab_pin.sym} 2420 330 0 1 {name=l231 lab=TS54}
C {lab_pin.sym} 2440 300 0 1 {name=l232 lab=VSS}
C {nhv.sym} 2400 400 0 0 {name=MNTS_55 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 370 0 1 {name=l233 lab=TS54}
C {lab_pin.sym} 2380 400 0 0 {name=l234 lab=NB}
C {lab_pin.sym} 2420 430 0 1 {name=l235 lab=TS55}
C {lab_pin.sym} 2440 400 0 1 {name=l236 lab=VSS}
C {nhv.sym} 2400 500 0 0 {name=MNTS_56 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 470 0 1 {name=l237 lab=TS55}
C {lab_pin.sym} 2380 500 0 0 {name=l238 lab=NB}
C {lab_pin.sym} 2420 530 0 1 {name=l239 lab=TS56}
C {lab_pin.sym} 2440 500 0 1 {name=l240 lab=VSS}
C {nhv.sym} 2400 600 0 0 {name=MNTS_57 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 570 0 1 {name=l241 lab=TS56}
C {lab_pin.sym} 2380 600 0 0 {name=l242 lab=NB}
C {lab_pin.sym} 2420 630 0 1 {name=l243 lab=TS57}
C {lab_pin.sym} 2440 600 0 1 {name=l244 lab=VSS}
C {nhv.sym} 2400 700 0 0 {name=MNTS_58 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 670 0 1 {name=l245 lab=TS57}
C {lab_pin.sym} 2380 700 0 0 {name=l246 lab=NB}
C {lab_pin.sym} 2420 730 0 1 {name=l247 lab=TS58}
C {lab_pin.sym} 2440 700 0 1 {name=l248 lab=VSS}
C {nhv.sym} 2400 800 0 0 {name=MNTS_59 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 770 0 1 {name=l249 lab=TS58}
C {lab_pin.sym} 2380 800 0 0 {name=l250 lab=NB}
C {lab_pin.sym} 2420 830 0 1 {name=l251 lab=TS59}
C {lab_pin.sym} 2440 800 0 1 {name=l252 lab=VSS}
C {nhv.sym} 2400 900 0 0 {name=MNTS_60 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 870 0 1 {name=l253 lab=TS59}
C {lab_pin.sym} 2380 900 0 0 {name=l254 lab=NB}
C {lab_pin.sym} 2420 930 0 1 {name=l255 lab=TS60}
C {lab_pin.sym} 2440 900 0 1 {name=l256 lab=VSS}
C {nhv.sym} 2400 1000 0 0 {name=MNTS_61 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 970 0 1 {name=l257 lab=TS60}
C {lab_pin.sym} 2380 1000 0 0 {name=l258 lab=NB}
C {lab_pin.sym} 2420 1030 0 1 {name=l259 lab=TS61}
C {lab_pin.sym} 2440 1000 0 1 {name=l260 lab=VSS}
C {nhv.sym} 2400 1100 0 0 {name=MNTS_62 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 1070 0 1 {name=l261 lab=TS61}
C {lab_pin.sym} 2380 1100 0 0 {name=l262 lab=NB}
C {lab_pin.sym} 2420 1130 0 1 {name=l263 lab=TS62}
C {lab_pin.sym} 2440 1100 0 1 {name=l264 lab=VSS}
C {nhv.sym} 2400 1200 0 0 {name=MNTS_63 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 1170 0 1 {name=l265 lab=TS62}
C {lab_pin.sym} 2380 1200 0 0 {name=l266 lab=NB}
C {lab_pin.sym} 2420 1230 0 1 {name=l267 lab=TS63}
C {lab_pin.sym} 2440 1200 0 1 {name=l268 lab=VSS}
C {nhv.sym} 2400 1300 0 0 {name=MNTS_64 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2420 1270 0 1 {name=l269 lab=TS63}
C {lab_pin.sym} 2380 1300 0 0 {name=l270 lab=NB}
C {lab_pin.sym} 2420 1330 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2440 1300 0 1 {name=l272 lab=VSS}
T {DUMP clamp} -40 1400 0 0 0.2 0.2 {}
C {nhv.sym} 0 1500 0 0 {name=MNDUMP w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 1470 0 1 {name=l273 lab=DUMP}
C {lab_pin.sym} -20 1500 0 0 {name=l274 lab=DUMP}
C {lab_pin.sym} 20 1530 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 40 1500 0 1 {name=l276 lab=VSS}
T {bit 5 shifter, inverted} 860 -1320 0 0 0.2 0.2 {}
C {phv.sym} 900 -1200 0 0 {name=MPI5 w=2u l=0.5u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 920 -1230 0 1 {name=l277 lab=T5B}
C {lab_pin.sym} 880 -1200 0 0 {name=l278 lab=T5}
C {lab_pin.sym} 920 -1170 0 1 {name=l279 lab=VCORE}
C {lab_pin.sym} 940 -1200 0 1 {name=l280 lab=VCORE}
T {VCORE inverter} 960 -1210 0 0 0.15 0.15 {}
C {nhv.sym} 900 -1100 0 0 {name=MNI5 w=1u l=0.5u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 920 -1130 0 1 {name=l281 lab=T5B}
C {lab_pin.sym} 880 -1100 0 0 {name=l282 lab=T5}
C {lab_pin.sym} 920 -1070 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 940 -1100 0 1 {name=l284 lab=VSS}
C {nhv.sym} 900 -950 0 0 {name=MN15 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 920 -980 0 1 {name=l285 lab=D5}
C {lab_pin.sym} 880 -950 0 0 {name=l286 lab=T5}
C {lab_pin.sym} 920 -920 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 940 -950 0 1 {name=l288 lab=VSS}
T {inputs} 960 -960 0 0 0.15 0.15 {}
C {nhv.sym} 900 -850 0 0 {name=MN25 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 920 -880 0 1 {name=l289 lab=DB5}
C {lab_pin.sym} 880 -850 0 0 {name=l290 lab=T5B}
C {lab_pin.sym} 920 -820 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 940 -850 0 1 {name=l292 lab=VSS}
C {phv.sym} 900 -700 0 0 {name=MP15 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 920 -730 0 1 {name=l293 lab=D5}
C {lab_pin.sym} 880 -700 0 0 {name=l294 lab=DB5}
C {lab_pin.sym} 920 -670 0 1 {name=l295 lab=VAON}
C {lab_pin.sym} 940 -700 0 1 {name=l296 lab=VAON}
T {Weak latch: the inputs overpower it, yet it charges the switch gates in tens of ns.} 960 -710 0 0 0.15 0.15 {}
C {phv.sym} 900 -600 0 0 {name=MP25 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 920 -630 0 1 {name=l297 lab=DB5}
C {lab_pin.sym} 880 -600 0 0 {name=l298 lab=D5}
C {lab_pin.sym} 920 -570 0 1 {name=l299 lab=VAON}
C {lab_pin.sym} 940 -600 0 1 {name=l300 lab=VAON}
C {nhv.sym} 900 -450 0 0 {name=MNL15 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 920 -480 0 1 {name=l301 lab=D5}
C {lab_pin.sym} 880 -450 0 0 {name=l302 lab=DB5}
C {lab_pin.sym} 920 -420 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 940 -450 0 1 {name=l304 lab=VSS}
T {The NMOS pair makes two inverters, so one side is low even from a first power-up.} 960 -460 0 0 0.15 0.15 {}
C {nhv.sym} 900 -350 0 0 {name=MNL25 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 920 -380 0 1 {name=l305 lab=DB5}
C {lab_pin.sym} 880 -350 0 0 {name=l306 lab=D5}
C {lab_pin.sym} 920 -320 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 940 -350 0 1 {name=l308 lab=VSS}
T {bit 4 shifter} 1560 -1320 0 0 0.2 0.2 {}
C {phv.sym} 1600 -1200 0 0 {name=MPI4 w=2u l=0.5u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1620 -1230 0 1 {name=l309 lab=T4B}
C {lab_pin.sym} 1580 -1200 0 0 {name=l310 lab=T4}
C {lab_pin.sym} 1620 -1170 0 1 {name=l311 lab=VCORE}
C {lab_pin.sym} 1640 -1200 0 1 {name=l312 lab=VCORE}
C {nhv.sym} 1600 -1100 0 0 {name=MNI4 w=1u l=0.5u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1620 -1130 0 1 {name=l313 lab=T4B}
C {lab_pin.sym} 1580 -1100 0 0 {name=l314 lab=T4}
C {lab_pin.sym} 1620 -1070 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1640 -1100 0 1 {name=l316 lab=VSS}
C {nhv.sym} 1600 -950 0 0 {name=MN14 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1620 -980 0 1 {name=l317 lab=DB4}
C {lab_pin.sym} 1580 -950 0 0 {name=l318 lab=T4}
C {lab_pin.sym} 1620 -920 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1640 -950 0 1 {name=l320 lab=VSS}
C {nhv.sym} 1600 -850 0 0 {name=MN24 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1620 -880 0 1 {name=l321 lab=D4}
C {lab_pin.sym} 1580 -850 0 0 {name=l322 lab=T4B}
C {lab_pin.sym} 1620 -820 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 1640 -850 0 1 {name=l324 lab=VSS}
C {phv.sym} 1600 -700 0 0 {name=MP14 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1620 -730 0 1 {name=l325 lab=DB4}
C {lab_pin.sym} 1580 -700 0 0 {name=l326 lab=D4}
C {lab_pin.sym} 1620 -670 0 1 {name=l327 lab=VAON}
C {lab_pin.sym} 1640 -700 0 1 {name=l328 lab=VAON}
C {phv.sym} 1600 -600 0 0 {name=MP24 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1620 -630 0 1 {name=l329 lab=D4}
C {lab_pin.sym} 1580 -600 0 0 {name=l330 lab=DB4}
C {lab_pin.sym} 1620 -570 0 1 {name=l331 lab=VAON}
C {lab_pin.sym} 1640 -600 0 1 {name=l332 lab=VAON}
C {nhv.sym} 1600 -450 0 0 {name=MNL14 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1620 -480 0 1 {name=l333 lab=D4}
C {lab_pin.sym} 1580 -450 0 0 {name=l334 lab=DB4}
C {lab_pin.sym} 1620 -420 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 1640 -450 0 1 {name=l336 lab=VSS}
C {nhv.sym} 1600 -350 0 0 {name=MNL24 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1620 -380 0 1 {name=l337 lab=DB4}
C {lab_pin.sym} 1580 -350 0 0 {name=l338 lab=D4}
C {lab_pin.sym} 1620 -320 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1640 -350 0 1 {name=l340 lab=VSS}
T {bit 3 shifter} 2260 -1320 0 0 0.2 0.2 {}
C {phv.sym} 2300 -1200 0 0 {name=MPI3 w=2u l=0.5u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2320 -1230 0 1 {name=l341 lab=T3B}
C {lab_pin.sym} 2280 -1200 0 0 {name=l342 lab=T3}
C {lab_pin.sym} 2320 -1170 0 1 {name=l343 lab=VCORE}
C {lab_pin.sym} 2340 -1200 0 1 {name=l344 lab=VCORE}
C {nhv.sym} 2300 -1100 0 0 {name=MNI3 w=1u l=0.5u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2320 -1130 0 1 {name=l345 lab=T3B}
C {lab_pin.sym} 2280 -1100 0 0 {name=l346 lab=T3}
C {lab_pin.sym} 2320 -1070 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 2340 -1100 0 1 {name=l348 lab=VSS}
C {nhv.sym} 2300 -950 0 0 {name=MN13 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 2320 -980 0 1 {name=l349 lab=DB3}
C {lab_pin.sym} 2280 -950 0 0 {name=l350 lab=T3}
C {lab_pin.sym} 2320 -920 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2340 -950 0 1 {name=l352 lab=VSS}
C {nhv.sym} 2300 -850 0 0 {name=MN23 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 2320 -880 0 1 {name=l353 lab=D3}
C {lab_pin.sym} 2280 -850 0 0 {name=l354 lab=T3B}
C {lab_pin.sym} 2320 -820 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 2340 -850 0 1 {name=l356 lab=VSS}
C {phv.sym} 2300 -700 0 0 {name=MP13 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2320 -730 0 1 {name=l357 lab=DB3}
C {lab_pin.sym} 2280 -700 0 0 {name=l358 lab=D3}
C {lab_pin.sym} 2320 -670 0 1 {name=l359 lab=VAON}
C {lab_pin.sym} 2340 -700 0 1 {name=l360 lab=VAON}
C {phv.sym} 2300 -600 0 0 {name=MP23 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2320 -630 0 1 {name=l361 lab=D3}
C {lab_pin.sym} 2280 -600 0 0 {name=l362 lab=DB3}
C {lab_pin.sym} 2320 -570 0 1 {name=l363 lab=VAON}
C {lab_pin.sym} 2340 -600 0 1 {name=l364 lab=VAON}
C {nhv.sym} 2300 -450 0 0 {name=MNL13 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2320 -480 0 1 {name=l365 lab=D3}
C {lab_pin.sym} 2280 -450 0 0 {name=l366 lab=DB3}
C {lab_pin.sym} 2320 -420 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2340 -450 0 1 {name=l368 lab=VSS}
C {nhv.sym} 2300 -350 0 0 {name=MNL23 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2320 -380 0 1 {name=l369 lab=DB3}
C {lab_pin.sym} 2280 -350 0 0 {name=l370 lab=D3}
C {lab_pin.sym} 2320 -320 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 2340 -350 0 1 {name=l372 lab=VSS}
T {bit 2 shifter} 2960 -1320 0 0 0.2 0.2 {}
C {phv.sym} 3000 -1200 0 0 {name=MPI2 w=2u l=0.5u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 3020 -1230 0 1 {name=l373 lab=T2B}
C {lab_pin.sym} 2980 -1200 0 0 {name=l374 lab=T2}
C {lab_pin.sym} 3020 -1170 0 1 {name=l375 lab=VCORE}
C {lab_pin.sym} 3040 -1200 0 1 {name=l376 lab=VCORE}
C {nhv.sym} 3000 -1100 0 0 {name=MNI2 w=1u l=0.5u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 3020 -1130 0 1 {name=l377 lab=T2B}
C {lab_pin.sym} 2980 -1100 0 0 {name=l378 lab=T2}
C {lab_pin.sym} 3020 -1070 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 3040 -1100 0 1 {name=l380 lab=VSS}
C {nhv.sym} 3000 -950 0 0 {name=MN12 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 3020 -980 0 1 {name=l381 lab=DB2}
C {lab_pin.sym} 2980 -950 0 0 {name=l382 lab=T2}
C {lab_pin.sym} 3020 -920 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 3040 -950 0 1 {name=l384 lab=VSS}
C {nhv.sym} 3000 -850 0 0 {name=MN22 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 3020 -880 0 1 {name=l385 lab=D2}
C {lab_pin.sym} 2980 -850 0 0 {name=l386 lab=T2B}
C {lab_pin.sym} 3020 -820 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 3040 -850 0 1 {name=l388 lab=VSS}
C {phv.sym} 3000 -700 0 0 {name=MP12 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -730 0 1 {name=l389 lab=DB2}
C {lab_pin.sym} 2980 -700 0 0 {name=l390 lab=D2}
C {lab_pin.sym} 3020 -670 0 1 {name=l391 lab=VAON}
C {lab_pin.sym} 3040 -700 0 1 {name=l392 lab=VAON}
C {phv.sym} 3000 -600 0 0 {name=MP22 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -630 0 1 {name=l393 lab=D2}
C {lab_pin.sym} 2980 -600 0 0 {name=l394 lab=DB2}
C {lab_pin.sym} 3020 -570 0 1 {name=l395 lab=VAON}
C {lab_pin.sym} 3040 -600 0 1 {name=l396 lab=VAON}
C {nhv.sym} 3000 -450 0 0 {name=MNL12 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -480 0 1 {name=l397 lab=D2}
C {lab_pin.sym} 2980 -450 0 0 {name=l398 lab=DB2}
C {lab_pin.sym} 3020 -420 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 3040 -450 0 1 {name=l400 lab=VSS}
C {nhv.sym} 3000 -350 0 0 {name=MNL22 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 -380 0 1 {name=l401 lab=DB2}
C {lab_pin.sym} 2980 -350 0 0 {name=l402 lab=D2}
C {lab_pin.sym} 3020 -320 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 3040 -350 0 1 {name=l404 lab=VSS}
T {bit 1 shifter} 3660 -1320 0 0 0.2 0.2 {}
C {phv.sym} 3700 -1200 0 0 {name=MPI1 w=2u l=0.5u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 3720 -1230 0 1 {name=l405 lab=T1B}
C {lab_pin.sym} 3680 -1200 0 0 {name=l406 lab=T1}
C {lab_pin.sym} 3720 -1170 0 1 {name=l407 lab=VCORE}
C {lab_pin.sym} 3740 -1200 0 1 {name=l408 lab=VCORE}
C {nhv.sym} 3700 -1100 0 0 {name=MNI1 w=1u l=0.5u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 3720 -1130 0 1 {name=l409 lab=T1B}
C {lab_pin.sym} 3680 -1100 0 0 {name=l410 lab=T1}
C {lab_pin.sym} 3720 -1070 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 3740 -1100 0 1 {name=l412 lab=VSS}
C {nhv.sym} 3700 -950 0 0 {name=MN11 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 3720 -980 0 1 {name=l413 lab=DB1}
C {lab_pin.sym} 3680 -950 0 0 {name=l414 lab=T1}
C {lab_pin.sym} 3720 -920 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 3740 -950 0 1 {name=l416 lab=VSS}
C {nhv.sym} 3700 -850 0 0 {name=MN21 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 3720 -880 0 1 {name=l417 lab=D1}
C {lab_pin.sym} 3680 -850 0 0 {name=l418 lab=T1B}
C {lab_pin.sym} 3720 -820 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 3740 -850 0 1 {name=l420 lab=VSS}
C {phv.sym} 3700 -700 0 0 {name=MP11 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3720 -730 0 1 {name=l421 lab=DB1}
C {lab_pin.sym} 3680 -700 0 0 {name=l422 lab=D1}
C {lab_pin.sym} 3720 -670 0 1 {name=l423 lab=VAON}
C {lab_pin.sym} 3740 -700 0 1 {name=l424 lab=VAON}
C {phv.sym} 3700 -600 0 0 {name=MP21 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3720 -630 0 1 {name=l425 lab=D1}
C {lab_pin.sym} 3680 -600 0 0 {name=l426 lab=DB1}
C {lab_pin.sym} 3720 -570 0 1 {name=l427 lab=VAON}
C {lab_pin.sym} 3740 -600 0 1 {name=l428 lab=VAON}
C {nhv.sym} 3700 -450 0 0 {name=MNL11 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3720 -480 0 1 {name=l429 lab=D1}
C {lab_pin.sym} 3680 -450 0 0 {name=l430 lab=DB1}
C {lab_pin.sym} 3720 -420 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 3740 -450 0 1 {name=l432 lab=VSS}
C {nhv.sym} 3700 -350 0 0 {name=MNL21 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3720 -380 0 1 {name=l433 lab=DB1}
C {lab_pin.sym} 3680 -350 0 0 {name=l434 lab=D1}
C {lab_pin.sym} 3720 -320 0 1 {name=l435 lab=VSS}
C {lab_pin.sym} 3740 -350 0 1 {name=l436 lab=VSS}
T {bit 0 shifter} 4360 -1320 0 0 0.2 0.2 {}
C {phv.sym} 4400 -1200 0 0 {name=MPI0 w=2u l=0.5u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 4420 -1230 0 1 {name=l437 lab=T0B}
C {lab_pin.sym} 4380 -1200 0 0 {name=l438 lab=T0}
C {lab_pin.sym} 4420 -1170 0 1 {name=l439 lab=VCORE}
C {lab_pin.sym} 4440 -1200 0 1 {name=l440 lab=VCORE}
C {nhv.sym} 4400 -1100 0 0 {name=MNI0 w=1u l=0.5u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 4420 -1130 0 1 {name=l441 lab=T0B}
C {lab_pin.sym} 4380 -1100 0 0 {name=l442 lab=T0}
C {lab_pin.sym} 4420 -1070 0 1 {name=l443 lab=VSS}
C {lab_pin.sym} 4440 -1100 0 1 {name=l444 lab=VSS}
C {nhv.sym} 4400 -950 0 0 {name=MN10 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 4420 -980 0 1 {name=l445 lab=DB0}
C {lab_pin.sym} 4380 -950 0 0 {name=l446 lab=T0}
C {lab_pin.sym} 4420 -920 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 4440 -950 0 1 {name=l448 lab=VSS}
C {nhv.sym} 4400 -850 0 0 {name=MN20 w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 4420 -880 0 1 {name=l449 lab=D0}
C {lab_pin.sym} 4380 -850 0 0 {name=l450 lab=T0B}
C {lab_pin.sym} 4420 -820 0 1 {name=l451 lab=VSS}
C {lab_pin.sym} 4440 -850 0 1 {name=l452 lab=VSS}
C {phv.sym} 4400 -700 0 0 {name=MP10 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4420 -730 0 1 {name=l453 lab=DB0}
C {lab_pin.sym} 4380 -700 0 0 {name=l454 lab=D0}
C {lab_pin.sym} 4420 -670 0 1 {name=l455 lab=VAON}
C {lab_pin.sym} 4440 -700 0 1 {name=l456 lab=VAON}
C {phv.sym} 4400 -600 0 0 {name=MP20 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4420 -630 0 1 {name=l457 lab=D0}
C {lab_pin.sym} 4380 -600 0 0 {name=l458 lab=DB0}
C {lab_pin.sym} 4420 -570 0 1 {name=l459 lab=VAON}
C {lab_pin.sym} 4440 -600 0 1 {name=l460 lab=VAON}
C {nhv.sym} 4400 -450 0 0 {name=MNL10 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4420 -480 0 1 {name=l461 lab=D0}
C {lab_pin.sym} 4380 -450 0 0 {name=l462 lab=DB0}
C {lab_pin.sym} 4420 -420 0 1 {name=l463 lab=VSS}
C {lab_pin.sym} 4440 -450 0 1 {name=l464 lab=VSS}
C {nhv.sym} 4400 -350 0 0 {name=MNL20 w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4420 -380 0 1 {name=l465 lab=DB0}
C {lab_pin.sym} 4380 -350 0 0 {name=l466 lab=D0}
C {lab_pin.sym} 4420 -320 0 1 {name=l467 lab=VSS}
C {lab_pin.sym} 4440 -350 0 1 {name=l468 lab=VSS}
T {TRIM_EN shifter} 5060 -1320 0 0 0.2 0.2 {}
C {phv.sym} 5100 -1200 0 0 {name=MPITE w=2u l=0.5u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 5120 -1230 0 1 {name=l469 lab=TRIM_ENB}
C {lab_pin.sym} 5080 -1200 0 0 {name=l470 lab=TRIM_EN}
C {lab_pin.sym} 5120 -1170 0 1 {name=l471 lab=VCORE}
C {lab_pin.sym} 5140 -1200 0 1 {name=l472 lab=VCORE}
C {nhv.sym} 5100 -1100 0 0 {name=MNITE w=1u l=0.5u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 5120 -1130 0 1 {name=l473 lab=TRIM_ENB}
C {lab_pin.sym} 5080 -1100 0 0 {name=l474 lab=TRIM_EN}
C {lab_pin.sym} 5120 -1070 0 1 {name=l475 lab=VSS}
C {lab_pin.sym} 5140 -1100 0 1 {name=l476 lab=VSS}
C {nhv.sym} 5100 -950 0 0 {name=MN1TE w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 5120 -980 0 1 {name=l477 lab=TEHB}
C {lab_pin.sym} 5080 -950 0 0 {name=l478 lab=TRIM_EN}
C {lab_pin.sym} 5120 -920 0 1 {name=l479 lab=VSS}
C {lab_pin.sym} 5140 -950 0 1 {name=l480 lab=VSS}
C {nhv.sym} 5100 -850 0 0 {name=MN2TE w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 5120 -880 0 1 {name=l481 lab=TEH}
C {lab_pin.sym} 5080 -850 0 0 {name=l482 lab=TRIM_ENB}
C {lab_pin.sym} 5120 -820 0 1 {name=l483 lab=VSS}
C {lab_pin.sym} 5140 -850 0 1 {name=l484 lab=VSS}
C {phv.sym} 5100 -700 0 0 {name=MP1TE w=1u l=3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 5120 -730 0 1 {name=l485 lab=TEHB}
C {lab_pin.sym} 5080 -700 0 0 {name=l486 lab=TEH}
C {lab_pin.sym} 5120 -670 0 1 {name=l487 lab=VAON}
C {lab_pin.sym} 5140 -700 0 1 {name=l488 lab=VAON}
T {MP1TE and MNL2TE are twice as wide, so the shifter powers up with TEH low (offset off).} 5160 -710 0 0 0.15 0.15 {}
C {phv.sym} 5100 -600 0 0 {name=MP2TE w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5120 -630 0 1 {name=l489 lab=TEH}
C {lab_pin.sym} 5080 -600 0 0 {name=l490 lab=TEHB}
C {lab_pin.sym} 5120 -570 0 1 {name=l491 lab=VAON}
C {lab_pin.sym} 5140 -600 0 1 {name=l492 lab=VAON}
C {nhv.sym} 5100 -450 0 0 {name=MNL1TE w=0.5u l=3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 5120 -480 0 1 {name=l493 lab=TEHB}
C {lab_pin.sym} 5080 -450 0 0 {name=l494 lab=TEH}
C {lab_pin.sym} 5120 -420 0 1 {name=l495 lab=VSS}
C {lab_pin.sym} 5140 -450 0 1 {name=l496 lab=VSS}
C {nhv.sym} 5100 -350 0 0 {name=MNL2TE w=1u l=3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 5120 -380 0 1 {name=l497 lab=TEH}
C {lab_pin.sym} 5080 -350 0 0 {name=l498 lab=TEHB}
C {lab_pin.sym} 5120 -320 0 1 {name=l499 lab=VSS}
C {lab_pin.sym} 5140 -350 0 1 {name=l500 lab=VSS}
T {wire loads at 0.1 fF/um, D and DB lines about 200 um each} -900 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -900 2000 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -900 1970 0 0 {name=l501 lab=D5}
C {lab_pin.sym} -900 2030 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -650 2000 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -650 1970 0 0 {name=l503 lab=D4}
C {lab_pin.sym} -650 2030 0 0 {name=l504 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 2000 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -400 1970 0 0 {name=l505 lab=D3}
C {lab_pin.sym} -400 2030 0 0 {name=l506 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -150 2000 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -150 1970 0 0 {name=l507 lab=D2}
C {lab_pin.sym} -150 2030 0 0 {name=l508 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 2000 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 1970 0 0 {name=l509 lab=D1}
C {lab_pin.sym} 100 2030 0 0 {name=l510 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 2000 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 350 1970 0 0 {name=l511 lab=D0}
C {lab_pin.sym} 350 2030 0 0 {name=l512 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l513 lab=DB5}
C {lab_pin.sym} 600 2030 0 0 {name=l514 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 850 2000 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 850 1970 0 0 {name=l515 lab=DB4}
C {lab_pin.sym} 850 2030 0 0 {name=l516 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 2000 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1970 0 0 {name=l517 lab=DB3}
C {lab_pin.sym} 1100 2030 0 0 {name=l518 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1350 2000 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1350 1970 0 0 {name=l519 lab=DB2}
C {lab_pin.sym} 1350 2030 0 0 {name=l520 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2000 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 0 {name=l521 lab=DB1}
C {lab_pin.sym} 1600 2030 0 0 {name=l522 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1850 2000 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1850 1970 0 0 {name=l523 lab=DB0}
C {lab_pin.sym} 1850 2030 0 0 {name=l524 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -900 2200 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -900 2170 0 0 {name=l525 lab=LIN}
C {lab_pin.sym} -900 2230 0 0 {name=l526 lab=VSS}
T {LIN, about 200 um to the array} -870 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -600 2200 0 0 {name=C14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -600 2170 0 0 {name=l527 lab=SNK}
C {lab_pin.sym} -600 2230 0 0 {name=l528 lab=VSS}
T {SNK, about 200 um to the tap} -570 2190 0 0 0.15 0.15 {}
