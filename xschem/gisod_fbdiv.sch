v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 2800 -400 0 0 {name=p1 lab=SW sim_pinnumber=1}
C {devices/ipin.sym} -200 200 0 0 {name=p2 lab=IN sim_pinnumber=2}
C {devices/iopin.sym} 2800 50 0 0 {name=p3 lab=X sim_pinnumber=3}
C {devices/iopin.sym} 2800 200 0 0 {name=p4 lab=Y sim_pinnumber=4}
C {devices/iopin.sym} -200 400 0 1 {name=p5 lab=VSS sim_pinnumber=5}
T {FILTER-DIVIDER AND INTEGRATING CAPACITOR} -200 -700 0 0 0.4 0.4 {}
T {Rf unit 1.41 x 12.72 um, about 3.21 kohm; 23 units each side of P, narrow so the string adds little capacitance to the loop} 200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 -400 1 0 {name=R1 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 -400 1 0 {name=R2 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 -400 1 0 {name=R3 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -400 1 0 {name=R4 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -400 1 0 {name=R5 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -400 1 0 {name=R6 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -400 1 0 {name=R7 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 -400 1 0 {name=R8 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -400 1 0 {name=R9 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -400 1 0 {name=R10 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -400 1 0 {name=R11 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 -400 1 0 {name=R12 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -400 1 0 {name=R13 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -400 1 0 {name=R14 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -400 1 0 {name=R15 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -400 1 0 {name=R16 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -400 1 0 {name=R17 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -400 1 0 {name=R18 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -400 1 0 {name=R19 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -400 1 0 {name=R20 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -400 1 0 {name=R21 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -400 1 0 {name=R22 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -400 1 0 {name=R23 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -100 3 0 {name=R24 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -100 3 0 {name=R25 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -100 3 0 {name=R26 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -100 3 0 {name=R27 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -100 3 0 {name=R28 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -100 3 0 {name=R29 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -100 3 0 {name=R30 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -100 3 0 {name=R31 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -100 3 0 {name=R32 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -100 3 0 {name=R33 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -100 3 0 {name=R34 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 -100 3 0 {name=R35 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -100 3 0 {name=R36 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -100 3 0 {name=R37 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -100 3 0 {name=R38 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 -100 3 0 {name=R39 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -100 3 0 {name=R40 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -100 3 0 {name=R41 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -100 3 0 {name=R42 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -100 3 0 {name=R43 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 -100 3 0 {name=R44 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 -100 3 0 {name=R45 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 -100 3 0 {name=R46 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 200 3 0 {name=R47 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 200 3 0 {name=R48 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 200 3 0 {name=R49 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 200 3 0 {name=R50 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 200 3 0 {name=R51 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 200 3 0 {name=R52 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 200 3 0 {name=R53 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 200 3 0 {name=R54 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 200 3 0 {name=R55 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 200 3 0 {name=R56 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 200 3 0 {name=R57 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 200 3 0 {name=R58 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 200 3 0 {name=R59 L=18.56 model=res_high_po_2p85 spiceprefix=X mult=1}
T {Rin: 13 units of 2.85 x 18.56 um, about 2.26 kohm, wide for matching, so Rf/Rin scatters about 0.13% sigma;
Rf / (Rin + 1 kohm) = 147.5 / 30.34 = 4.86, which the pole lifts by 3 to 6% at 100 kHz, so the gain sits mid-window at ss_cold and ff_hot} 200 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -250 0 0 {name=C1 model=cap_mim_m3_1 W=79.9 L=79.9 MF=1 spiceprefix=X}
T {12.8 pF with Rf1 || Rf2
= 36.9 kohm gives 472 ns, which
centres the idle window between
ff at -40 C with 12 uA and ss
at 85 C with 8 uA} -560 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 200 3 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {Cint 2.5 pF, see note} 2540 280 0 0 0.3 0.3 {}
T {Cint sets the ramp at Y. The first harmonic at P is about 0.25 V (half of the 3.2 V square fundamental, then the pole at 2.1 MHz),
so about 3.5 uA reaches X and the ramp at the crossing is about 1.5 mV/ns for 2.5 pF. Y then swings about 100 mV peak,
which keeps the op-amp linear and its output far from either rail.} -200 480 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 120 -420 0 0 {name=lb1 lab=VSS}
C {devices/lab_pin.sym} 2440 -80 0 1 {name=lb2 lab=VSS}
C {devices/lab_pin.sym} -150 -180 0 0 {name=lb3 lab=VSS}
C {devices/lab_wire.sym} 80 -340 0 1 {name=lp lab=P}
C {devices/capa.sym} -50 -250 0 0 {name=CW1 value=40f m=1}
C {devices/lab_pin.sym} -50 -180 0 0 {name=lb4 lab=VSS}
T {wire estimate, string tap to MIM} -30 -240 0 0 0.2 0.2 {}
N -50 -300 -50 -280 {lab=P}
N -50 -220 -50 -180 {lab=VSS}
N 2430 -400 2800 -400 {lab=SW}
N 120 -420 2420 -420 {lab=VSS}
N 170 -400 80 -400 {lab=P}
N 80 -400 80 -100 {lab=P}
N 80 -100 170 -100 {lab=P}
N 80 -300 -150 -300 {lab=P}
N -150 -300 -150 -280 {lab=P}
N -150 -220 -150 -180 {lab=VSS}
N 180 -80 2440 -80 {lab=VSS}
N 2430 -100 2500 -100 {lab=X}
N 2500 -100 2500 200 {lab=X}
N 1430 200 2500 200 {lab=X}
N 2500 200 2570 200 {lab=X}
N 2500 50 2800 50 {lab=X}
N 2630 200 2800 200 {lab=Y}
N -200 200 170 200 {lab=IN}
N 180 220 1500 220 {lab=VSS}
N 1500 220 1500 400 {lab=VSS}
N -200 400 1600 400 {lab=VSS}
N 2370 -400 2330 -400 {lab=F1}
C {devices/lab_wire.sym} 2350 -400 0 0 {name=lf1 lab=F1}
N 2270 -400 2230 -400 {lab=F2}
C {devices/lab_wire.sym} 2250 -400 0 0 {name=lf2 lab=F2}
N 2170 -400 2130 -400 {lab=F3}
C {devices/lab_wire.sym} 2150 -400 0 0 {name=lf3 lab=F3}
N 2070 -400 2030 -400 {lab=F4}
C {devices/lab_wire.sym} 2050 -400 0 0 {name=lf4 lab=F4}
N 1970 -400 1930 -400 {lab=F5}
C {devices/lab_wire.sym} 1950 -400 0 0 {name=lf5 lab=F5}
N 1870 -400 1830 -400 {lab=F6}
C {devices/lab_wire.sym} 1850 -400 0 0 {name=lf6 lab=F6}
N 1770 -400 1730 -400 {lab=F7}
C {devices/lab_wire.sym} 1750 -400 0 0 {name=lf7 lab=F7}
N 1670 -400 1630 -400 {lab=F8}
C {devices/lab_wire.sym} 1650 -400 0 0 {name=lf8 lab=F8}
N 1570 -400 1530 -400 {lab=F9}
C {devices/lab_wire.sym} 1550 -400 0 0 {name=lf9 lab=F9}
N 1470 -400 1430 -400 {lab=F10}
C {devices/lab_wire.sym} 1450 -400 0 0 {name=lf10 lab=F10}
N 1370 -400 1330 -400 {lab=F11}
C {devices/lab_wire.sym} 1350 -400 0 0 {name=lf11 lab=F11}
N 1270 -400 1230 -400 {lab=F12}
C {devices/lab_wire.sym} 1250 -400 0 0 {name=lf12 lab=F12}
N 1170 -400 1130 -400 {lab=F13}
C {devices/lab_wire.sym} 1150 -400 0 0 {name=lf13 lab=F13}
N 1070 -400 1030 -400 {lab=F14}
C {devices/lab_wire.sym} 1050 -400 0 0 {name=lf14 lab=F14}
N 970 -400 930 -400 {lab=F15}
C {devices/lab_wire.sym} 950 -400 0 0 {name=lf15 lab=F15}
N 870 -400 830 -400 {lab=F16}
C {devices/lab_wire.sym} 850 -400 0 0 {name=lf16 lab=F16}
N 770 -400 730 -400 {lab=F17}
C {devices/lab_wire.sym} 750 -400 0 0 {name=lf17 lab=F17}
N 670 -400 630 -400 {lab=F18}
C {devices/lab_wire.sym} 650 -400 0 0 {name=lf18 lab=F18}
N 570 -400 530 -400 {lab=F19}
C {devices/lab_wire.sym} 550 -400 0 0 {name=lf19 lab=F19}
N 470 -400 430 -400 {lab=F20}
C {devices/lab_wire.sym} 450 -400 0 0 {name=lf20 lab=F20}
N 370 -400 330 -400 {lab=F21}
C {devices/lab_wire.sym} 350 -400 0 0 {name=lf21 lab=F21}
N 270 -400 230 -400 {lab=F22}
C {devices/lab_wire.sym} 250 -400 0 0 {name=lf22 lab=F22}
N 230 -100 270 -100 {lab=G1}
C {devices/lab_wire.sym} 250 -100 0 0 {name=lg1 lab=G1}
N 330 -100 370 -100 {lab=G2}
C {devices/lab_wire.sym} 350 -100 0 0 {name=lg2 lab=G2}
N 430 -100 470 -100 {lab=G3}
C {devices/lab_wire.sym} 450 -100 0 0 {name=lg3 lab=G3}
N 530 -100 570 -100 {lab=G4}
C {devices/lab_wire.sym} 550 -100 0 0 {name=lg4 lab=G4}
N 630 -100 670 -100 {lab=G5}
C {devices/lab_wire.sym} 650 -100 0 0 {name=lg5 lab=G5}
N 730 -100 770 -100 {lab=G6}
C {devices/lab_wire.sym} 750 -100 0 0 {name=lg6 lab=G6}
N 830 -100 870 -100 {lab=G7}
C {devices/lab_wire.sym} 850 -100 0 0 {name=lg7 lab=G7}
N 930 -100 970 -100 {lab=G8}
C {devices/lab_wire.sym} 950 -100 0 0 {name=lg8 lab=G8}
N 1030 -100 1070 -100 {lab=G9}
C {devices/lab_wire.sym} 1050 -100 0 0 {name=lg9 lab=G9}
N 1130 -100 1170 -100 {lab=G10}
C {devices/lab_wire.sym} 1150 -100 0 0 {name=lg10 lab=G10}
N 1230 -100 1270 -100 {lab=G11}
C {devices/lab_wire.sym} 1250 -100 0 0 {name=lg11 lab=G11}
N 1330 -100 1370 -100 {lab=G12}
C {devices/lab_wire.sym} 1350 -100 0 0 {name=lg12 lab=G12}
N 1430 -100 1470 -100 {lab=G13}
C {devices/lab_wire.sym} 1450 -100 0 0 {name=lg13 lab=G13}
N 1530 -100 1570 -100 {lab=G14}
C {devices/lab_wire.sym} 1550 -100 0 0 {name=lg14 lab=G14}
N 1630 -100 1670 -100 {lab=G15}
C {devices/lab_wire.sym} 1650 -100 0 0 {name=lg15 lab=G15}
N 1730 -100 1770 -100 {lab=G16}
C {devices/lab_wire.sym} 1750 -100 0 0 {name=lg16 lab=G16}
N 1830 -100 1870 -100 {lab=G17}
C {devices/lab_wire.sym} 1850 -100 0 0 {name=lg17 lab=G17}
N 1930 -100 1970 -100 {lab=G18}
C {devices/lab_wire.sym} 1950 -100 0 0 {name=lg18 lab=G18}
N 2030 -100 2070 -100 {lab=G19}
C {devices/lab_wire.sym} 2050 -100 0 0 {name=lg19 lab=G19}
N 2130 -100 2170 -100 {lab=G20}
C {devices/lab_wire.sym} 2150 -100 0 0 {name=lg20 lab=G20}
N 2230 -100 2270 -100 {lab=G21}
C {devices/lab_wire.sym} 2250 -100 0 0 {name=lg21 lab=G21}
N 2330 -100 2370 -100 {lab=G22}
C {devices/lab_wire.sym} 2350 -100 0 0 {name=lg22 lab=G22}
N 230 200 270 200 {lab=N1}
C {devices/lab_wire.sym} 250 200 0 0 {name=ln1 lab=N1}
N 330 200 370 200 {lab=N2}
C {devices/lab_wire.sym} 350 200 0 0 {name=ln2 lab=N2}
N 430 200 470 200 {lab=N3}
C {devices/lab_wire.sym} 450 200 0 0 {name=ln3 lab=N3}
N 530 200 570 200 {lab=N4}
C {devices/lab_wire.sym} 550 200 0 0 {name=ln4 lab=N4}
N 630 200 670 200 {lab=N5}
C {devices/lab_wire.sym} 650 200 0 0 {name=ln5 lab=N5}
N 730 200 770 200 {lab=N6}
C {devices/lab_wire.sym} 750 200 0 0 {name=ln6 lab=N6}
N 830 200 870 200 {lab=N7}
C {devices/lab_wire.sym} 850 200 0 0 {name=ln7 lab=N7}
N 930 200 970 200 {lab=N8}
C {devices/lab_wire.sym} 950 200 0 0 {name=ln8 lab=N8}
N 1030 200 1070 200 {lab=N9}
C {devices/lab_wire.sym} 1050 200 0 0 {name=ln9 lab=N9}
N 1130 200 1170 200 {lab=N10}
C {devices/lab_wire.sym} 1150 200 0 0 {name=ln10 lab=N10}
N 1230 200 1270 200 {lab=N11}
C {devices/lab_wire.sym} 1250 200 0 0 {name=ln11 lab=N11}
N 1330 200 1370 200 {lab=N12}
C {devices/lab_wire.sym} 1350 200 0 0 {name=ln12 lab=N12}
