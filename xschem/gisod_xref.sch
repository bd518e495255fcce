v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -1150 0 1 {name=p1 lab=VDDH sim_pinnumber=1}
C {devices/iopin.sym} -700 -120 0 1 {name=p2 lab=VCM sim_pinnumber=2}
C {devices/opin.sym} 900 0 0 0 {name=p3 lab=XREF sim_pinnumber=3}
C {devices/iopin.sym} -700 960 0 1 {name=p4 lab=VSS sim_pinnumber=4}
C {devices/iopin.sym} -700 -900 0 1 {name=p5 lab=VDD sim_pinnumber=5}
C {devices/ipin.sym} -700 -780 0 0 {name=p6 lab=IREF sim_pinnumber=6}
T {COMMON-MODE REFERENCE} -700 -1400 0 0 0.4 0.4 {}
T {Conductances 1 : 10 : 1 to VDDH, VCM and VSS set XREF = VDDH/12 + 5 VCM/6.} -700 -1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -790 0 0 {name=R1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -710 0 0 {name=R2 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -630 0 0 {name=R3 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -550 0 0 {name=R4 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -470 0 0 {name=R5 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -390 0 0 {name=R6 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -310 0 0 {name=R7 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -230 0 0 {name=R8 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -150 0 0 {name=R9 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -70 0 0 {name=R10 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
T {unit 0.69 x 40, about 19.4 kohm,
so the VDDH leg draws about 20 uA} 560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -60 0 0 {name=R11 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
T {one unit to VCM} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 120 0 0 {name=R12 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=R13 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 280 0 0 {name=R14 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 360 0 0 {name=R15 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 440 0 0 {name=R16 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 520 0 0 {name=R17 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 600 0 0 {name=R18 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 680 0 0 {name=R19 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 760 0 0 {name=R20 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 840 0 0 {name=R21 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
T {about 10 pF, pole near 1.0 MHz
with the 16 kohm source, holds XREF
against comparator kickback} 740 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -820 0 0 {name=l1 lab=VSS}
N -700 -1150 500 -1150 {lab=VDDH}
N 400 -1150 400 -990 {lab=VDDH}
N 400 -930 400 -820 {lab=HT}
N 380 -820 380 -70 {lab=VSS}
N 400 -40 400 90 {lab=XREF}
N -700 -120 200 -120 {lab=VCM}
N 200 -120 200 -90 {lab=VCM}
N 200 -30 200 0 {lab=XREF}
N 200 0 400 0 {lab=XREF}
N 400 0 900 0 {lab=XREF}
N 700 0 700 70 {lab=XREF}
N 700 130 700 960 {lab=VSS}
N 180 -60 180 960 {lab=VSS}
N 380 120 380 960 {lab=VSS}
N 400 870 400 960 {lab=VSS}
N -700 960 800 960 {lab=VSS}
N 400 -760 400 -740 {lab=H1}
N 400 -680 400 -660 {lab=H2}
N 400 -600 400 -580 {lab=H3}
N 400 -520 400 -500 {lab=H4}
N 400 -440 400 -420 {lab=H5}
N 400 -360 400 -340 {lab=H6}
N 400 -280 400 -260 {lab=H7}
N 400 -200 400 -180 {lab=H8}
N 400 -120 400 -100 {lab=H9}
N 400 150 400 170 {lab=L1}
N 400 230 400 250 {lab=L2}
N 400 310 400 330 {lab=L3}
N 400 390 400 410 {lab=L4}
N 400 470 400 490 {lab=L5}
N 400 550 400 570 {lab=L6}
N 400 630 400 650 {lab=L7}
N 400 710 400 730 {lab=L8}
N 400 790 400 810 {lab=L9}
C {devices/lab_wire.sym} 400 -750 0 1 {name=lh1 lab=H1}
C {devices/lab_wire.sym} 400 -670 0 1 {name=lh2 lab=H2}
C {devices/lab_wire.sym} 400 -590 0 1 {name=lh3 lab=H3}
C {devices/lab_wire.sym} 400 -510 0 1 {name=lh4 lab=H4}
C {devices/lab_wire.sym} 400 -430 0 1 {name=lh5 lab=H5}
C {devices/lab_wire.sym} 400 -350 0 1 {name=lh6 lab=H6}
C {devices/lab_wire.sym} 400 -270 0 1 {name=lh7 lab=H7}
C {devices/lab_wire.sym} 400 -190 0 1 {name=lh8 lab=H8}
C {devices/lab_wire.sym} 400 -110 0 1 {name=lh9 lab=H9}
C {devices/lab_wire.sym} 400 160 0 1 {name=ll1 lab=L1}
C {devices/lab_wire.sym} 400 240 0 1 {name=ll2 lab=L2}
C {devices/lab_wire.sym} 400 320 0 1 {name=ll3 lab=L3}
C {devices/lab_wire.sym} 400 400 0 1 {name=ll4 lab=L4}
C {devices/lab_wire.sym} 400 480 0 1 {name=ll5 lab=L5}
C {devices/lab_wire.sym} 400 560 0 1 {name=ll6 lab=L6}
C {devices/lab_wire.sym} 400 640 0 1 {name=ll7 lab=L7}
C {devices/lab_wire.sym} 400 720 0 1 {name=ll8 lab=L8}
C {devices/lab_wire.sym} 400 800 0 1 {name=ll9 lab=L9}
T {SLEEP SWITCH} -700 -1100 0 0 0.4 0.4 {}
T {top leg off while no bench current flows} -700 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -960 0 0 {name=M1 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -960 0 1 {name=l2 lab=VDDH}
T {top-leg switch, about 0.3 kohm,
under 0.2% of the leg} 560 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -1040 0 0 {name=M2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -400 -1040 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -240 -1040 0 1 {name=l4 lab=VDDH}
T {weak pull of XG to VDDH, about 4 uA,
so the divider is off without a bench current} -140 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 -900 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -240 -900 0 1 {name=l5 lab=VSS}
T {cascode gated by VDD, keeps VDDH off M4} -140 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 -780 0 0 {name=M4 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -780 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -300 -710 0 0 {name=l7 lab=VSS}
T {mirror of half A's input diode (IREF),
about 10 uA when the bench current flows} -140 -800 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 100 -960 0 1 {name=lw1 lab=XG}
C {devices/lab_wire.sym} -300 -840 0 1 {name=lw2 lab=XS}
C {devices/lab_wire.sym} 400 -870 0 1 {name=lw3 lab=HT}
N -300 -1150 -300 -1070 {lab=VDDH}
N -400 -1040 -340 -1040 {lab=VSS}
N -300 -1040 -240 -1040 {lab=VDDH}
N -300 -1010 -300 -960 {lab=XG}
N -300 -960 -300 -930 {lab=XG}
N -300 -960 360 -960 {lab=XG}
N 400 -960 460 -960 {lab=VDDH}
N -700 -900 -340 -900 {lab=VDD}
N -300 -900 -240 -900 {lab=VSS}
N -300 -870 -300 -810 {lab=XS}
N -700 -780 -340 -780 {lab=IREF}
N -300 -780 -240 -780 {lab=VSS}
N -300 -750 -300 -710 {lab=VSS}
