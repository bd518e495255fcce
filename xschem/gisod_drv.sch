v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=INB sim_pinnumber=2}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=GP sim_pinnumber=4}
C {devices/opin.sym} -300 -250 0 0 {name=p5 lab=GN sim_pinnumber=5}
C {devices/iopin.sym} -300 -220 0 0 {name=p6 lab=VDD sim_pinnumber=6}
C {devices/iopin.sym} -300 -190 0 0 {name=p7 lab=VDDH sim_pinnumber=7}
C {devices/iopin.sym} -300 -160 0 0 {name=p8 lab=VSS sim_pinnumber=8}
T {LEVEL SHIFTER} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=LA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {355 uA at 1.62 V, ss -40 C} 140 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l5 lab=LB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=INB}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 lab=VSS}
T {355 uA at 1.62 V, ss -40 C} 660 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 0 0 0 {name=M3 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l10 lab=LA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l11 lab=LB}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 lab=VDDH}
T {100 uA at 5.5 V, 3.5x below pull-down} 1180 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=M4 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l14 lab=LB}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l15 lab=LA}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l16 lab=VDDH}
T {100 uA at 5.5 V, 3.5x below pull-down} 1700 50 0 0 0.16 0.16 {}
T {ENABLE} 0 180 0 0 0.4 0.4 {}
T {EN is shifted on its own path. Without VDD the enable stack cannot conduct, and the weak pull-up holds DIS high, so both switches stay off.} 1200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 220 330 0 1 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 180 300 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 220 300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 740 330 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} 740 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 300 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l25 lab=DIS}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l26 lab=ES}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l28 lab=VSS}
T {stack 8x the PMOS at worst} 1180 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 300 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 1 {name=l29 lab=ES}
C {devices/lab_pin.sym} 1780 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1780 300 0 1 {name=l32 lab=VSS}
T {no enable without VDD} 1700 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 300 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2300 270 0 1 {name=l33 lab=ENH}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l35 lab=ENB}
C {devices/lab_pin.sym} 2300 300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 300 0 0 {name=M10 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l37 lab=VDDH}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l38 lab=DIS}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l39 lab=ENH}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l40 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=M11 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l41 lab=VDDH}
C {devices/lab_pin.sym} 220 630 0 1 {name=l42 lab=ENH}
C {devices/lab_pin.sym} 180 600 0 0 {name=l43 lab=DIS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l44 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 600 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l45 lab=VDDH}
C {devices/lab_pin.sym} 740 630 0 1 {name=l46 lab=DIS}
C {devices/lab_pin.sym} 700 600 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l48 lab=VDDH}
T {about 1 uA, off without VDD} 660 650 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 600 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l49 lab=VDDH}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l50 lab=RUN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l51 lab=DIS}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l52 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 600 0 0 {name=M14 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l53 lab=RUN}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l55 lab=DIS}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l56 lab=VSS}
T {GATE SENSE} 0 780 0 0 0.4 0.4 {}
T {Each switch turns on only after the other gate is sensed off. The weak device of each sense inverter sets the dead time in the VDDH domain.} 1200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=M15 W=0.42 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l57 lab=VDDH}
C {devices/lab_pin.sym} 220 930 0 1 {name=l58 lab=SGN}
C {devices/lab_pin.sym} 180 900 0 0 {name=l59 lab=GN}
C {devices/lab_pin.sym} 220 900 0 1 {name=l60 lab=VDDH}
T {slow rise sets dead time} 140 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 900 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l61 lab=SGN}
C {devices/lab_pin.sym} 740 930 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 700 900 0 0 {name=l63 lab=GN}
C {devices/lab_pin.sym} 740 900 0 1 {name=l64 lab=VSS}
T {trip near 1 V} 660 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 900 0 0 {name=M17 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l65 lab=VDDH}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l66 lab=SGP}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l67 lab=GP}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l68 lab=VDDH}
T {trip near VDDH - 1 V} 1180 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 900 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 870 0 1 {name=l69 lab=SGP}
C {devices/lab_pin.sym} 1780 930 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l71 lab=GP}
C {devices/lab_pin.sym} 1780 900 0 1 {name=l72 lab=VSS}
T {slow fall sets dead time} 1700 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 900 0 0 {name=C1 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 870 0 0 {name=l73 lab=SGP}
C {devices/lab_pin.sym} 2280 930 0 0 {name=l74 lab=VSS}
T {evens the two dead times} 2220 950 0 0 0.16 0.16 {}
T {HIGH SIDE} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1200 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l75 lab=VDDH}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l76 lab=HN}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l77 lab=LB}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l78 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1200 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l79 lab=VDDH}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l80 lab=HN}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l81 lab=RUN}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l82 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 1200 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l83 lab=VDDH}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l84 lab=HN}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l85 lab=SGN}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l86 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 1200 0 0 {name=M22 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l87 lab=HN}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l88 lab=HS1}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l89 lab=LB}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 1200 0 0 {name=M23 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l91 lab=HS1}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l92 lab=HS2}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l93 lab=RUN}
C {devices/lab_pin.sym} 2300 1200 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1200 0 0 {name=M24 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l95 lab=HS2}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l97 lab=SGN}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=M25 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l99 lab=VDDH}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l100 lab=HT1}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l101 lab=HN}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l102 lab=VDDH}
T {taper about 4} 140 1550 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1500 0 0 {name=M26 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l103 lab=HT1}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l105 lab=HN}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 1500 0 0 {name=M27 W=12 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1470 0 1 {name=l107 lab=VDDH}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l108 lab=HT2}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l109 lab=HT1}
C {devices/lab_pin.sym} 1260 1500 0 1 {name=l110 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 1500 0 0 {name=M28 W=6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1470 0 1 {name=l111 lab=HT2}
C {devices/lab_pin.sym} 1780 1530 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1740 1500 0 0 {name=l113 lab=HT1}
C {devices/lab_pin.sym} 1780 1500 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 1500 0 0 {name=M29 W=44 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l115 lab=VDDH}
C {devices/lab_pin.sym} 2300 1530 0 1 {name=l116 lab=HT3}
C {devices/lab_pin.sym} 2260 1500 0 0 {name=l117 lab=HT2}
C {devices/lab_pin.sym} 2300 1500 0 1 {name=l118 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1500 0 0 {name=M30 W=22 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l119 lab=HT3}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l121 lab=HT2}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1800 0 0 {name=M31 W=160 L=0.5 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l123 lab=VDDH}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l124 lab=GP}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l125 lab=HT3}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l126 lab=VDDH}
T {4 pF in about 1 ns} 140 1850 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1800 0 0 {name=M32 W=80 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l127 lab=GP}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l129 lab=HT3}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l130 lab=VSS}
T {LOW SIDE} 0 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2100 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l131 lab=VDDH}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l132 lab=LAB}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l133 lab=LA}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l134 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 2100 0 0 {name=M34 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l135 lab=LAB}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l137 lab=LA}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 2100 0 0 {name=M35 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2070 0 1 {name=l139 lab=VDDH}
C {devices/lab_pin.sym} 1260 2130 0 1 {name=l140 lab=LS1}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l141 lab=LAB}
C {devices/lab_pin.sym} 1260 2100 0 1 {name=l142 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 2100 0 0 {name=M36 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2070 0 1 {name=l143 lab=LS1}
C {devices/lab_pin.sym} 1780 2130 0 1 {name=l144 lab=LS2}
C {devices/lab_pin.sym} 1740 2100 0 0 {name=l145 lab=DIS}
C {devices/lab_pin.sym} 1780 2100 0 1 {name=l146 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 2100 0 0 {name=M37 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2300 2070 0 1 {name=l147 lab=LS2}
C {devices/lab_pin.sym} 2300 2130 0 1 {name=l148 lab=LN}
C {devices/lab_pin.sym} 2260 2100 0 0 {name=l149 lab=SGP}
C {devices/lab_pin.sym} 2300 2100 0 1 {name=l150 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2100 0 0 {name=M38 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2070 0 1 {name=l151 lab=LN}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l153 lab=LAB}
C {devices/lab_pin.sym} 2820 2100 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2400 0 0 {name=M39 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l155 lab=LN}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l157 lab=DIS}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 2400 0 0 {name=M40 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l159 lab=LN}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l161 lab=SGP}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 2400 0 0 {name=M41 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2370 0 1 {name=l163 lab=VDDH}
C {devices/lab_pin.sym} 1260 2430 0 1 {name=l164 lab=LT1}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l165 lab=LN}
C {devices/lab_pin.sym} 1260 2400 0 1 {name=l166 lab=VDDH}
T {taper about 3.5} 1180 2450 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 2400 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2370 0 1 {name=l167 lab=LT1}
C {devices/lab_pin.sym} 1780 2430 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 1740 2400 0 0 {name=l169 lab=LN}
C {devices/lab_pin.sym} 1780 2400 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 2400 0 0 {name=M43 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2300 2370 0 1 {name=l171 lab=VDDH}
C {devices/lab_pin.sym} 2300 2430 0 1 {name=l172 lab=LT2}
C {devices/lab_pin.sym} 2260 2400 0 0 {name=l173 lab=LT1}
C {devices/lab_pin.sym} 2300 2400 0 1 {name=l174 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2400 0 0 {name=M44 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l175 lab=LT2}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l177 lab=LT1}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2700 0 0 {name=M45 W=24 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l179 lab=VDDH}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l180 lab=LT3}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l181 lab=LT2}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l182 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 2700 0 0 {name=M46 W=12 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 2670 0 1 {name=l183 lab=LT3}
C {devices/lab_pin.sym} 740 2730 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l185 lab=LT2}
C {devices/lab_pin.sym} 740 2700 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 2700 0 0 {name=M47 W=80 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2670 0 1 {name=l187 lab=VDDH}
C {devices/lab_pin.sym} 1260 2730 0 1 {name=l188 lab=GN}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l189 lab=LT3}
C {devices/lab_pin.sym} 1260 2700 0 1 {name=l190 lab=VDDH}
T {1.3 pF, matches GP edge} 1180 2750 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 2700 0 0 {name=M48 W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2670 0 1 {name=l191 lab=GN}
C {devices/lab_pin.sym} 1780 2730 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1740 2700 0 0 {name=l193 lab=LT3}
C {devices/lab_pin.sym} 1780 2700 0 1 {name=l194 lab=VSS}
