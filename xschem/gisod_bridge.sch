v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -370 0 0 {name=p1 lab=GP sim_pinnumber=1}
C {devices/ipin.sym} -300 -340 0 0 {name=p2 lab=GN sim_pinnumber=2}
C {devices/opin.sym} -300 -310 0 0 {name=p3 lab=SW sim_pinnumber=3}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=VDDH sim_pinnumber=4}
C {devices/iopin.sym} -300 -250 0 0 {name=p5 lab=VSS sim_pinnumber=5}
T {HALF BRIDGE} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=1800 L=0.5 nf=90 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=SW}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=GP}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDH}
T {high side, Ron near 2.5 ohm} 140 50 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M2 W=600 L=0.5 nf=30 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l5 lab=SW}
C {devices/lab_pin.sym} 740 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=GN}
C {devices/lab_pin.sym} 740 0 0 1 {name=l8 lab=VSS}
T {low side, Ron near 2.5 ohm} 660 50 0 0 0.16 0.16 {}
