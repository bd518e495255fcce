v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {devices/opin.sym} -200 -360 0 0 {name=p2 lab=NB sim_pinnumber=2}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=NC sim_pinnumber=3}
C {devices/iopin.sym} -200 -320 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
T {input diode, the 8/1 unit sink at 10 uA (Vdsat near 0.11 V)} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l10 lab=PD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=IREF}
C {devices/lab_pin.sym} 320 30 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l13 lab=VSS}
T {copy of the input into the PMOS mirror} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=PD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l16 lab=PD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l17 lab=VDD}
T {lvt diode, keeps PD near the M1 gate level so the copy stays within a few percent} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l19 lab=PD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l20 lab=NC}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l21 lab=VDD}
T {feeds the cascode-gate generator} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M5 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l23 lab=PD}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l24 lab=NB}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l25 lab=VDD}
T {feeds the mirror branch} 940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 W=1.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l26 lab=NC}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l27 lab=NC}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l28 lab=SC}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l29 lab=VSS}
T {one eighth of the unit in width, so each consumer sink keeps about 90 mV above its Vdsat} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M7 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l30 lab=SC}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 lab=NC}
C {devices/lab_pin.sym} 620 130 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l33 lab=VSS}
T {unit device in triode under M6} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M8 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l34 lab=NB}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l35 lab=NC}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l36 lab=SB}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l37 lab=VSS}
T {cascode unit 8/0.5, the same as every consumer cascode} 940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M9 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l38 lab=SB}
C {devices/lab_pin.sym} 880 100 0 0 {name=l39 lab=NB}
C {devices/lab_pin.sym} 920 130 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l41 lab=VSS}
T {mirror unit 8/1, the same as every consumer sink} 940 40 0 0 0.2 0.2 {}
T {Consumers build each 10 uA of sink as an 8/1 nfet_01v8 on NB under an 8/0.5 nfet_01v8 cascode on NC.} 0 300 0 0 0.2 0.2 {}
T {IREF drives every branch through M2 and the PMOS mirror, and NC only biases the NB branch, so there is no loop and no zero-current state.} 0 330 0 0 0.2 0.2 {}
