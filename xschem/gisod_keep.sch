v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -500 0 0 {name=p1 lab=EN sim_pinnumber=1}
C {devices/ipin.sym} 0 -300 0 0 {name=p2 lab=NB sim_pinnumber=2}
C {devices/iopin.sym} 2500 -480 0 0 {name=p3 lab=SW sim_pinnumber=3}
C {devices/opin.sym} 2500 180 0 0 {name=p4 lab=VDDC sim_pinnumber=4}
C {devices/iopin.sym} 0 -740 0 1 {name=p5 lab=VDD sim_pinnumber=5}
C {devices/iopin.sym} 0 -800 0 1 {name=p6 lab=VDDH sim_pinnumber=6}
C {devices/iopin.sym} 0 -180 0 1 {name=p7 lab=VSS sim_pinnumber=7}
T {KEEPER} 0 -960 0 0 0.4 0.4 {}
T {on while EN is low and the bench current flows} 0 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -560 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -560 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 -440 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -440 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l3 lab=VSS}
T {EN inverter in the VDD
domain, minimum size} 440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -660 0 0 {name=M3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -660 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 860 -660 0 1 {name=l5 lab=VDDH}
T {weak pull of KP to VDDH, about 4 uA,
so the keeper is off with no bench
current or no VDD} 960 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -500 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -500 0 1 {name=l6 lab=VSS}
T {thick-oxide cascode gated by ENB,
keeps VDDH off the thin-oxide
mirror M5} 960 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=M5 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l7 lab=VSS}
T {mirror of the 10 uA bench current
from NB, still twice the pull of
M3 at 8 uA} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -660 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -660 0 1 {name=l8 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -540 0 0 {name=M7 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -540 0 1 {name=l9 lab=VSS}
T {VDDH inverter, KN drives
the low-side switch} 1440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -660 0 0 {name=M8 W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -660 0 1 {name=l10 lab=VDDH}
T {high-side switch,
about 0.5 kohm against R1} 2060 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -540 2 0 {name=R1 L=168.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -540 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -420 2 0 {name=R2 L=197.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l12 lab=VSS}
T {R1 39.1 kohm and R2 45.6 kohm at tt. With Rf's
pull to XREF (147.6 kohm) they hold SW at VDDH/2
within 10 mV over the corners. Their Thevenin
source of about 21 kohm sets a precharge time
constant near 150 us and keeps a remote 3 V peak
under 100 uA into SW} 2060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -330 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -330 0 1 {name=l13 lab=VSS}
T {low-side switch} 2060 -340 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 560 -500 0 1 {name=lw1 lab=ENB}
C {devices/lab_wire.sym} 800 -600 0 1 {name=lw2 lab=KP}
C {devices/lab_wire.sym} 800 -400 0 1 {name=lw3 lab=KS}
C {devices/lab_wire.sym} 1600 -600 0 0 {name=lw4 lab=KN}
C {devices/lab_wire.sym} 1900 -600 0 1 {name=lw5 lab=KT}
C {devices/lab_wire.sym} 1900 -375 0 1 {name=lw6 lab=KB}
N 0 -800 1900 -800 {lab=VDDH}
N 0 -740 300 -740 {lab=VDD}
N 0 -180 1900 -180 {lab=VSS}
N 300 -740 300 -590 {lab=VDD}
N 300 -560 360 -560 {lab=VDD}
N 300 -440 360 -440 {lab=VSS}
N 300 -410 300 -370 {lab=VSS}
N 0 -500 220 -500 {lab=EN}
N 220 -560 220 -500 {lab=EN}
N 220 -500 220 -440 {lab=EN}
N 220 -560 260 -560 {lab=EN}
N 220 -440 260 -440 {lab=EN}
N 300 -530 300 -500 {lab=ENB}
N 300 -500 300 -470 {lab=ENB}
N 300 -500 760 -500 {lab=ENB}
N 800 -800 800 -690 {lab=VDDH}
N 720 -660 760 -660 {lab=VSS}
N 800 -660 860 -660 {lab=VDDH}
N 800 -630 800 -580 {lab=KP}
N 800 -580 800 -530 {lab=KP}
N 800 -500 860 -500 {lab=VSS}
N 800 -470 800 -330 {lab=KS}
N 0 -300 760 -300 {lab=NB}
N 800 -300 860 -300 {lab=VSS}
N 800 -270 800 -180 {lab=VSS}
N 800 -580 1340 -580 {lab=KP}
N 1340 -660 1340 -580 {lab=KP}
N 1340 -580 1340 -540 {lab=KP}
N 1340 -660 1360 -660 {lab=KP}
N 1340 -540 1360 -540 {lab=KP}
N 1340 -740 1340 -660 {lab=KP}
N 1340 -740 1840 -740 {lab=KP}
N 1840 -740 1840 -660 {lab=KP}
N 1840 -660 1860 -660 {lab=KP}
N 1400 -800 1400 -690 {lab=VDDH}
N 1400 -660 1460 -660 {lab=VDDH}
N 1400 -630 1400 -600 {lab=KN}
N 1400 -600 1400 -570 {lab=KN}
N 1400 -540 1460 -540 {lab=VSS}
N 1400 -510 1400 -180 {lab=VSS}
N 1400 -600 1760 -600 {lab=KN}
N 1760 -600 1760 -330 {lab=KN}
N 1760 -330 1860 -330 {lab=KN}
N 1900 -800 1900 -690 {lab=VDDH}
N 1900 -660 1960 -660 {lab=VDDH}
N 1900 -630 1900 -570 {lab=KT}
N 1900 -510 1900 -480 {lab=SW}
N 1900 -480 1900 -450 {lab=SW}
N 1900 -480 2500 -480 {lab=SW}
N 1900 -390 1900 -360 {lab=KB}
N 1900 -330 1960 -330 {lab=VSS}
N 1900 -300 1900 -180 {lab=VSS}
T {COMPARATOR SUPPLY HEADER} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 100 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l15 lab=VDD}
T {weak pull of HG to VDD, about 2 uA} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=M11 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 260 0 1 {name=l16 lab=VSS}
T {mirror of the bench current from NB; with no
bench current HG rises and the header turns off} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 100 0 0 {name=M12 W=200 L=0.15 nf=10 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1960 100 0 1 {name=l17 lab=VDD}
T {comparator supply header, a few
ohms; high threshold, so it leaks
little while off in sleep} 2060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 260 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 260 0 1 {name=l21 lab=VSS}
T {holds VDDC at VSS while the header is
off, so the comparator's outputs rest low
and the driver's shifter draws nothing} 2380 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 300 380 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 300 260 0 0 {name=l20 lab=NB}
C {devices/lab_wire.sym} 1300 180 0 1 {name=lw7 lab=HG}
N 300 0 1900 0 {lab=VDD}
N 300 380 800 380 {lab=VSS}
N 800 0 800 70 {lab=VDD}
N 720 100 760 100 {lab=VSS}
N 800 100 860 100 {lab=VDD}
N 800 130 800 180 {lab=HG}
N 800 180 800 230 {lab=HG}
N 300 260 760 260 {lab=NB}
N 800 260 860 260 {lab=VSS}
N 800 290 800 380 {lab=VSS}
N 800 180 1800 180 {lab=HG}
N 1800 180 1800 100 {lab=HG}
N 1800 100 1860 100 {lab=HG}
N 1900 0 1900 70 {lab=VDD}
N 1900 100 1960 100 {lab=VDD}
N 1900 130 1900 180 {lab=VDDC}
N 1900 180 2200 180 {lab=VDDC}
N 2200 180 2500 180 {lab=VDDC}
N 2200 180 2200 230 {lab=VDDC}
N 1800 180 1800 260 {lab=HG}
N 1800 260 2160 260 {lab=HG}
N 2200 260 2260 260 {lab=VSS}
N 2200 290 2200 380 {lab=VSS}
N 800 380 2200 380 {lab=VSS}
