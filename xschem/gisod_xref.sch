v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VDDH sim_pinnumber=1}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VCM sim_pinnumber=2}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=XREF sim_pinnumber=3}
C {devices/iopin.sym} -200 -320 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 lab=VDDH}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 lab=H1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=VSS}
T {unit 0.69 x 40, about 19.4 kohm, so the VDDH leg draws about 20 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=R2 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l8 lab=H1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 lab=H2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R3 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=H2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=H3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R4 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l14 lab=H3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l15 lab=H4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=R5 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=H4}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=H5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=R6 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l20 lab=H5}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l21 lab=H6}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R7 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l23 lab=H6}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l24 lab=H7}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 0 0 0 {name=R8 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l26 lab=H7}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l27 lab=H8}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=R9 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l29 lab=H8}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l30 lab=H9}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 0 0 0 {name=R10 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l32 lab=H9}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l33 lab=XREF}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R11 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 0 330 0 0 {name=l36 lab=XREF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l37 lab=VSS}
T {one unit to VCM} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R12 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l38 lab=XREF}
C {devices/lab_pin.sym} 0 630 0 0 {name=l39 lab=L1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 600 0 0 {name=R13 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l41 lab=L1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l42 lab=L2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 600 0 0 {name=R14 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l44 lab=L2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l45 lab=L3}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 600 0 0 {name=R15 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l47 lab=L3}
C {devices/lab_pin.sym} 600 630 0 0 {name=l48 lab=L4}
C {devices/lab_pin.sym} 580 600 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 600 0 0 {name=R16 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l50 lab=L4}
C {devices/lab_pin.sym} 800 630 0 0 {name=l51 lab=L5}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 600 0 0 {name=R17 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l53 lab=L5}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l54 lab=L6}
C {devices/lab_pin.sym} 980 600 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=R18 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l56 lab=L6}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l57 lab=L7}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 600 0 0 {name=R19 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l59 lab=L7}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l60 lab=L8}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 600 0 0 {name=R20 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l62 lab=L8}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l63 lab=L9}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 600 0 0 {name=R21 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l65 lab=L9}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l68 lab=XREF}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l69 lab=VSS}
T {about 10 pF, pole near 10 MHz with the 1.6 kohm source, holds XREF against comparator kickback} 2240 240 0 0 0.2 0.2 {}
T {Conductances 1 : 10 : 1 to VDDH, VCM and VSS set XREF = VDDH/12 + 5 VCM/6.} 0 800 0 0 0.2 0.2 {}
