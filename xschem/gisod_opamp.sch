v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=INM sim_pinnumber=2}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=OUT sim_pinnumber=3}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=RST sim_pinnumber=4}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=NB sim_pinnumber=5}
C {devices/ipin.sym} -200 -280 0 0 {name=p6 lab=NC sim_pinnumber=6}
C {devices/iopin.sym} -200 -260 0 0 {name=p7 lab=VDD sim_pinnumber=7}
C {devices/iopin.sym} -200 -240 0 0 {name=p8 lab=VSS sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=T}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {16 um2 for about 1.2 mV offset sigma, moderate inversion at 15 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=D}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=INM}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=T}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 W=6 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=D}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=A}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=VDD}
T {lvt so the pair drain keeps headroom at ss and -40 C; L = 1.5 holds the load gm near a third of the pair gm} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 W=6 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l23 lab=D}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M5 W=24 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l25 lab=T}
C {devices/lab_pin.sym} 130 200 0 0 {name=l26 lab=NC}
C {devices/lab_pin.sym} 170 230 0 1 {name=l27 lab=TS}
C {devices/lab_pin.sym} 170 200 0 1 {name=l28 lab=VSS}
T {cascode, 3 bias units} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=M6 W=24 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 370 0 1 {name=l29 lab=TS}
C {devices/lab_pin.sym} 130 400 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 170 430 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 170 400 0 1 {name=l32 lab=VSS}
T {tail sink, 3 units of 10 uA} 190 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M7 W=24 L=1.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l36 lab=VDD}
T {4x the load at the same L, so A rests at the diode level with 60 uA here} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M8 W=48 L=0.5 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=NC}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=OS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
T {cascode, 6 units} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M9 W=48 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l41 lab=OS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=VSS}
T {sink, 6 units of 10 uA} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -100 0 0 {name=R1 L=24 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l45 lab=A}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l46 lab=Z}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l47 lab=VSS}
T {about 5.8 kohm, twice 1/gm of M7, so the zero sits in the left half-plane near the output pole} 940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 120 0 0 {name=l48 lab=Z}
C {devices/lab_pin.sym} 900 180 0 0 {name=l49 lab=OUT}
T {Cc 0.52 pF sets about 70 MHz with the pair gm of 0.27 mS} 940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l51 lab=RST}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l52 lab=INM}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l53 lab=VSS}
T {transmission gate closes the follower} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l54 lab=OUT}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l55 lab=RSTB}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l56 lab=INM}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l58 lab=RSTB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l59 lab=RST}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l61 lab=VSS}
T {RST inverter} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l63 lab=RST}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l64 lab=RSTB}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l65 lab=VDD}
