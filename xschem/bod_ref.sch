v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VAON}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=PB}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=NB}
T {bod_ref: beta-multiplier reference} -600 -560 0 0 0.2 0.2 {}
C {phv.sym} 0 -250 0 0 {name=M3 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=PB}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=VAON}
C {lab_pin.sym} 40 -250 0 1 {name=l4 lab=VAON}
T {PB diode} 60 -275 0 0 0.2 0.2 {}
C {phv.sym} 0 -100 0 0 {name=M4 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=NC}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VAON}
C {lab_pin.sym} 40 -100 0 1 {name=l8 lab=VAON}
T {cascode bias feed} 60 -125 0 0 0.2 0.2 {}
C {nhv.sym} 0 50 0 0 {name=M5 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=NC}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=NC}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 40 50 0 1 {name=l12 lab=VSS}
T {cascode bias diode} 60 25 0 0 0.2 0.2 {}
C {nhv.sym} 0 200 0 0 {name=M1 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l16 lab=VSS}
T {NB diode} 60 175 0 0 0.2 0.2 {}
C {nhv.sym} 0 350 0 0 {name=M6 w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 320 0 1 {name=l17 lab=PB}
C {lab_pin.sym} -20 350 0 0 {name=l18 lab=NC}
C {lab_pin.sym} 20 380 0 1 {name=l19 lab=ND}
C {lab_pin.sym} 40 350 0 1 {name=l20 lab=VSS}
T {M2 cascode} 60 325 0 0 0.2 0.2 {}
C {nhv.sym} 0 500 0 0 {name=M2A w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=ND}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=NS}
C {lab_pin.sym} 40 500 0 1 {name=l24 lab=VSS}
T {M2 units, K = 8} 60 475 0 0 0.2 0.2 {}
C {nhv.sym} 900 500 0 0 {name=M2B w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 920 470 0 1 {name=l25 lab=ND}
C {lab_pin.sym} 880 500 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 920 530 0 1 {name=l27 lab=NS}
C {lab_pin.sym} 940 500 0 1 {name=l28 lab=VSS}
C {nhv.sym} 1800 500 0 0 {name=M2C w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1820 470 0 1 {name=l29 lab=ND}
C {lab_pin.sym} 1780 500 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1820 530 0 1 {name=l31 lab=NS}
C {lab_pin.sym} 1840 500 0 1 {name=l32 lab=VSS}
C {nhv.sym} 2700 500 0 0 {name=M2D w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2720 470 0 1 {name=l33 lab=ND}
C {lab_pin.sym} 2680 500 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 2720 530 0 1 {name=l35 lab=NS}
C {lab_pin.sym} 2740 500 0 1 {name=l36 lab=VSS}
C {nhv.sym} 0 650 0 0 {name=M2E w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 620 0 1 {name=l37 lab=ND}
C {lab_pin.sym} -20 650 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 20 680 0 1 {name=l39 lab=NS}
C {lab_pin.sym} 40 650 0 1 {name=l40 lab=VSS}
C {nhv.sym} 900 650 0 0 {name=M2F w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 920 620 0 1 {name=l41 lab=ND}
C {lab_pin.sym} 880 650 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 920 680 0 1 {name=l43 lab=NS}
C {lab_pin.sym} 940 650 0 1 {name=l44 lab=VSS}
C {nhv.sym} 1800 650 0 0 {name=M2G w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1820 620 0 1 {name=l45 lab=ND}
C {lab_pin.sym} 1780 650 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1820 680 0 1 {name=l47 lab=NS}
C {lab_pin.sym} 1840 650 0 1 {name=l48 lab=VSS}
C {nhv.sym} 2700 650 0 0 {name=M2H w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2720 620 0 1 {name=l49 lab=ND}
C {lab_pin.sym} 2680 650 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 2720 680 0 1 {name=l51 lab=NS}
C {lab_pin.sym} 2740 650 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R1 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l53 lab=NS}
C {lab_pin.sym} 0 1030 0 0 {name=l54 lab=NR1}
T {Loop resistor of 14 units, each 201.3u long to trim IU to 50.0 nA at tt.} 20 975 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1000 0 0 {name=R2 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 970 0 0 {name=l55 lab=NR1}
C {lab_pin.sym} 250 1030 0 0 {name=l56 lab=NR2}
C {sg13g2_pr/rppd.sym} 500 1000 0 0 {name=R3 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 0 {name=l57 lab=NR2}
C {lab_pin.sym} 500 1030 0 0 {name=l58 lab=NR3}
C {sg13g2_pr/rppd.sym} 750 1000 0 0 {name=R4 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 970 0 0 {name=l59 lab=NR3}
C {lab_pin.sym} 750 1030 0 0 {name=l60 lab=NR4}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=R5 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l61 lab=NR4}
C {lab_pin.sym} 1000 1030 0 0 {name=l62 lab=NR5}
C {sg13g2_pr/rppd.sym} 1250 1000 0 0 {name=R6 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 970 0 0 {name=l63 lab=NR5}
C {lab_pin.sym} 1250 1030 0 0 {name=l64 lab=NR6}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=R7 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l65 lab=NR6}
C {lab_pin.sym} 1500 1030 0 0 {name=l66 lab=NR7}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R8 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1120 0 0 {name=l67 lab=NR7}
C {lab_pin.sym} 0 1180 0 0 {name=l68 lab=NR8}
C {sg13g2_pr/rppd.sym} 250 1150 0 0 {name=R9 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1120 0 0 {name=l69 lab=NR8}
C {lab_pin.sym} 250 1180 0 0 {name=l70 lab=NR9}
C {sg13g2_pr/rppd.sym} 500 1150 0 0 {name=R10 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1120 0 0 {name=l71 lab=NR9}
C {lab_pin.sym} 500 1180 0 0 {name=l72 lab=NR10}
C {sg13g2_pr/rppd.sym} 750 1150 0 0 {name=R11 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 1120 0 0 {name=l73 lab=NR10}
C {lab_pin.sym} 750 1180 0 0 {name=l74 lab=NR11}
C {sg13g2_pr/rppd.sym} 1000 1150 0 0 {name=R12 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1120 0 0 {name=l75 lab=NR11}
C {lab_pin.sym} 1000 1180 0 0 {name=l76 lab=NR12}
C {sg13g2_pr/rppd.sym} 1250 1150 0 0 {name=R13 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 1120 0 0 {name=l77 lab=NR12}
C {lab_pin.sym} 1250 1180 0 0 {name=l78 lab=NR13}
C {sg13g2_pr/rppd.sym} 1500 1150 0 0 {name=R14 w=0.5e-6 l=201.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1120 0 0 {name=l79 lab=NR13}
C {lab_pin.sym} 1500 1180 0 0 {name=l80 lab=VSS}
C {nhv.sym} 1500 -250 0 0 {name=MS w=1u l=2u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1520 -280 0 1 {name=l81 lab=PB}
C {lab_pin.sym} 1480 -250 0 0 {name=l82 lab=X}
C {lab_pin.sym} 1520 -220 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1540 -250 0 1 {name=l84 lab=VSS}
T {start-up pull-down} 1560 -275 0 0 0.2 0.2 {}
C {nhv.sym} 1500 -100 0 0 {name=MR w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1520 -130 0 1 {name=l85 lab=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 1520 -70 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1540 -100 0 1 {name=l88 lab=VSS}
T {X hold-down} 1560 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 50 0 0 {name=CS model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 20 0 0 {name=l89 lab=X}
C {lab_pin.sym} 1500 80 0 0 {name=l90 lab=VAON}
T {Lifts X on a VAON ramp so that MS pulls PB hard and the IR source precharges the ladder's gate line.} 1520 25 0 0 0.2 0.2 {}
C {phv.sym} 2400 -250 0 0 {name=MC1 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2420 -280 0 1 {name=l101 lab=SU1}
C {lab_pin.sym} 2380 -250 0 0 {name=l102 lab=SU1}
C {lab_pin.sym} 2420 -220 0 1 {name=l103 lab=VAON}
C {lab_pin.sym} 2440 -250 0 1 {name=l104 lab=VAON}
T {start-up chain, own n-wells} 2460 -275 0 0 0.2 0.2 {}
C {phv.sym} 2400 -100 0 0 {name=MC2 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2420 -130 0 1 {name=l105 lab=SU2}
C {lab_pin.sym} 2380 -100 0 0 {name=l106 lab=SU2}
C {lab_pin.sym} 2420 -70 0 1 {name=l107 lab=SU1}
C {lab_pin.sym} 2440 -100 0 1 {name=l108 lab=SU1}
C {phv.sym} 2400 50 0 0 {name=MC3 w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2420 20 0 1 {name=l109 lab=SU3}
C {lab_pin.sym} 2380 50 0 0 {name=l110 lab=SU3}
C {lab_pin.sym} 2420 80 0 1 {name=l111 lab=SU2}
C {lab_pin.sym} 2440 50 0 1 {name=l112 lab=SU2}
C {phv.sym} 2400 200 0 0 {name=MG w=0.3u l=10u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2420 170 0 1 {name=l113 lab=X}
C {lab_pin.sym} 2380 200 0 0 {name=l114 lab=NC}
C {lab_pin.sym} 2420 230 0 1 {name=l115 lab=SU3}
C {lab_pin.sym} 2440 200 0 1 {name=l116 lab=SU3}
T {Gate on NC: the running loop starves the chain, and a dead loop lets it re-arm X.} 2460 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C1 model=cparasitic C=70f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l91 lab=PB}
C {lab_pin.sym} 1500 230 0 0 {name=l92 lab=VSS}
T {PB wire, estimated as 700 um of minimum Metal2 at 0.1 fF/um} 1520 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 350 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1500 320 0 0 {name=l93 lab=NB}
C {lab_pin.sym} 1500 380 0 0 {name=l94 lab=VSS}
T {NB wire, estimated as 1 mm at 0.1 fF/um (PB's route plus the ladder control's 65 units)} 1520 325 0 0 0.2 0.2 {}
