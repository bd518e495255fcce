v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=INM sim_pinnumber=2}
C {devices/opin.sym} -300 -310 0 0 {name=p3 lab=OUT sim_pinnumber=3}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=OUTB sim_pinnumber=4}
C {devices/ipin.sym} -300 -250 0 0 {name=p5 lab=NB sim_pinnumber=5}
C {devices/ipin.sym} -300 -220 0 0 {name=p6 lab=NC sim_pinnumber=6}
C {devices/iopin.sym} -300 -190 0 0 {name=p7 lab=VDD sim_pinnumber=7}
C {devices/iopin.sym} -300 -160 0 0 {name=p8 lab=VSS sim_pinnumber=8}
T {PREAMP} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=PA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {gm about 0.35 mS at 20 uA} 140 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l5 lab=PB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=INM}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 lab=VSS}
T {gm about 0.35 mS at 20 uA} 660 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M3 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l10 lab=CASC}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l11 lab=NC}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l12 lab=VSS}
T {four bias units, 40 uA} 1180 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M4 W=32 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l13 lab=CASC}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l16 lab=VSS}
T {four bias units, 40 uA} 1700 50 0 0 0.16 0.16 {}
T {POSITIVE FEEDBACK LOADS} 0 180 0 0 0.4 0.4 {}
T {The second positive-feedback pair sets the output common mode, as in the final comparator of Design of a Switching xDSL Line Driver, section 4.3.2.} 1200 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M5 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 220 330 0 1 {name=l18 lab=PA}
C {devices/lab_pin.sym} 180 300 0 0 {name=l19 lab=PA}
C {devices/lab_pin.sym} 220 300 0 1 {name=l20 lab=VDD}
T {diode, equal to cross} 140 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=M6 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 740 330 0 1 {name=l22 lab=PA}
C {devices/lab_pin.sym} 700 300 0 0 {name=l23 lab=PB}
C {devices/lab_pin.sym} 740 300 0 1 {name=l24 lab=VDD}
T {cross, equal to diode} 660 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 300 0 0 {name=M7 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l26 lab=PB}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l27 lab=PB}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l28 lab=VDD}
T {diode, equal to cross} 1180 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 300 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1780 330 0 1 {name=l30 lab=PB}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l31 lab=PA}
C {devices/lab_pin.sym} 1780 300 0 1 {name=l32 lab=VDD}
T {cross, equal to diode} 1700 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 300 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 270 0 1 {name=l33 lab=PA}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l35 lab=PA}
C {devices/lab_pin.sym} 2300 300 0 1 {name=l36 lab=VSS}
T {sets output CM} 2220 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l37 lab=PA}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l39 lab=PB}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l40 lab=VSS}
T {sets output CM} 2740 350 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l41 lab=PB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l43 lab=PB}
C {devices/lab_pin.sym} 220 600 0 1 {name=l44 lab=VSS}
T {sets output CM} 140 650 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l45 lab=PB}
C {devices/lab_pin.sym} 740 630 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 700 600 0 0 {name=l47 lab=PA}
C {devices/lab_pin.sym} 740 600 0 1 {name=l48 lab=VSS}
T {sets output CM} 660 650 0 0 0.16 0.16 {}
T {REPLICA INVERTERS} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=M13 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 930 0 1 {name=l50 lab=LA}
C {devices/lab_pin.sym} 180 900 0 0 {name=l51 lab=PA}
C {devices/lab_pin.sym} 220 900 0 1 {name=l52 lab=VDD}
T {replica of one load pair} 140 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l53 lab=LA}
C {devices/lab_pin.sym} 740 930 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 700 900 0 0 {name=l55 lab=PA}
C {devices/lab_pin.sym} 740 900 0 1 {name=l56 lab=VSS}
T {replica of one load pair} 660 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 900 0 0 {name=M15 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l57 lab=LA}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l59 lab=NB}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l60 lab=VSS}
T {10 uA puts trip on preamp CM} 1180 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 900 0 0 {name=M16 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 870 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1780 930 0 1 {name=l62 lab=LB}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l63 lab=PB}
C {devices/lab_pin.sym} 1780 900 0 1 {name=l64 lab=VDD}
T {replica of one load pair} 1700 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 900 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 870 0 1 {name=l65 lab=LB}
C {devices/lab_pin.sym} 2300 930 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2260 900 0 0 {name=l67 lab=PB}
C {devices/lab_pin.sym} 2300 900 0 1 {name=l68 lab=VSS}
T {replica of one load pair} 2220 950 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=M18 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l69 lab=LB}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l71 lab=NB}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l72 lab=VSS}
T {10 uA puts trip on preamp CM} 2740 950 0 0 0.16 0.16 {}
T {DELAY STAGE} 0 1080 0 0 0.4 0.4 {}
T {Discharge runs at 20 uA and charge at 7.5 uA because the replica inverter rises slower than it falls. The stage delay is C dV / I with I mirrored from the bench current.} 1200 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M19 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l73 lab=PBIAS}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l75 lab=NB}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l76 lab=VSS}
T {10 uA} 140 1250 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M20 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l78 lab=PBIAS}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l79 lab=PBIAS}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l81 lab=SPA}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l82 lab=DA}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l83 lab=LA}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1200 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l85 lab=DA}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l86 lab=SNA}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l87 lab=LA}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1200 0 0 {name=M23 W=3 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l90 lab=SPA}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l91 lab=PBIAS}
C {devices/lab_pin.sym} 2300 1200 0 1 {name=l92 lab=VDD}
T {7.5 uA charge} 2220 1250 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M24 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l93 lab=SNA}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l95 lab=NB}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l96 lab=VSS}
T {20 uA discharge} 2740 1250 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=C1 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l97 lab=DA}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l98 lab=VSS}
T {79 fF, about 4 ns} 140 1550 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l99 lab=SPB}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l100 lab=DB}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l101 lab=LB}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1500 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1470 0 1 {name=l103 lab=DB}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l104 lab=SNB}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l105 lab=LB}
C {devices/lab_pin.sym} 1260 1500 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1500 0 0 {name=M27 W=3 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1470 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1780 1530 0 1 {name=l108 lab=SPB}
C {devices/lab_pin.sym} 1740 1500 0 0 {name=l109 lab=PBIAS}
C {devices/lab_pin.sym} 1780 1500 0 1 {name=l110 lab=VDD}
T {7.5 uA charge} 1700 1550 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1500 0 0 {name=M28 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l111 lab=SNB}
C {devices/lab_pin.sym} 2300 1530 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2260 1500 0 0 {name=l113 lab=NB}
C {devices/lab_pin.sym} 2300 1500 0 1 {name=l114 lab=VSS}
T {20 uA discharge} 2220 1550 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1500 0 0 {name=C2 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l115 lab=DB}
C {devices/lab_pin.sym} 2800 1530 0 0 {name=l116 lab=VSS}
T {79 fF, about 4 ns} 2740 1550 0 0 0.16 0.16 {}
T {OUTPUT AND LATCH} 0 1680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M29 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l118 lab=OUT}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l119 lab=DA}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l121 lab=OUT}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l123 lab=DA}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1800 0 0 {name=M31 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l126 lab=OUTB}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l127 lab=DB}
C {devices/lab_pin.sym} 1260 1800 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1800 0 0 {name=M32 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1770 0 1 {name=l129 lab=OUTB}
C {devices/lab_pin.sym} 1780 1830 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l131 lab=DB}
C {devices/lab_pin.sym} 1780 1800 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1800 0 0 {name=M33 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1770 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2300 1830 0 1 {name=l134 lab=OUT}
C {devices/lab_pin.sym} 2260 1800 0 0 {name=l135 lab=OUTB}
C {devices/lab_pin.sym} 2300 1800 0 1 {name=l136 lab=VDD}
T {keeper} 2220 1850 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=M34 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l137 lab=OUT}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l139 lab=OUTB}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l140 lab=VSS}
T {keeper} 2740 1850 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l142 lab=OUTB}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l143 lab=OUT}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l144 lab=VDD}
T {keeper} 140 2150 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=M36 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l145 lab=OUTB}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l147 lab=OUT}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l148 lab=VSS}
T {keeper} 660 2150 0 0 0.16 0.16 {}
