v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VCORE}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=TAP}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VSS}
T {bod_div: core-rail sense divider} -300 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCORE}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=t1}
C {sg13g2_pr/rhigh.sym} 120 0 0 0 {name=R2 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=t1}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=t2}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R3 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=t2}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=t3}
C {sg13g2_pr/rhigh.sym} 360 0 0 0 {name=R4 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=t3}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=t4}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R5 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=t4}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=t5}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R6 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=t5}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=t6}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R7 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=t6}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=t7}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=R8 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l15 lab=t7}
C {lab_pin.sym} 840 30 0 0 {name=l16 lab=TAP}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=R9 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=TAP}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=b1}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=R10 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 1080 30 0 0 {name=l20 lab=b2}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R11 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=b3}
C {sg13g2_pr/rhigh.sym} 1320 0 0 0 {name=R12 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=b3}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=b4}
C {sg13g2_pr/rhigh.sym} 1440 0 0 0 {name=R13 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 lab=b4}
C {lab_pin.sym} 1440 30 0 0 {name=l26 lab=b5}
C {sg13g2_pr/rhigh.sym} 1560 0 0 0 {name=R14 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l27 lab=b5}
C {lab_pin.sym} 1560 30 0 0 {name=l28 lab=b6}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=R15 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l29 lab=b6}
C {lab_pin.sym} 1680 30 0 0 {name=l30 lab=b7}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R16 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l31 lab=b7}
C {lab_pin.sym} 1800 30 0 0 {name=l32 lab=b8}
C {sg13g2_pr/rhigh.sym} 1920 0 0 0 {name=R17 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l33 lab=b8}
C {lab_pin.sym} 1920 30 0 0 {name=l34 lab=b9}
C {sg13g2_pr/rhigh.sym} 2040 0 0 0 {name=R18 w=0.5e-6 l=63.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -30 0 0 {name=l35 lab=b9}
C {lab_pin.sym} 2040 30 0 0 {name=l36 lab=VSS}
T {Rt units} 0 80 0 0 0.2 0.2 {}
T {Rb units} 960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l90 lab=TAP}
C {lab_pin.sym} 0 230 0 0 {name=l91 lab=VSS}
T {TAP wire, estimated as 200 um at 0.1 fF/um} 40 190 0 0 0.2 0.2 {}
