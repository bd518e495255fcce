v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=SW sim_pinnumber=1}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=IN sim_pinnumber=2}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=X sim_pinnumber=3}
C {devices/iopin.sym} -200 -320 0 0 {name=p4 lab=Y sim_pinnumber=4}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l6 lab=SW}
C {devices/lab_pin.sym} 0 30 0 0 {name=l7 lab=F1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 150 0 0 0 {name=R2 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l9 lab=F1}
C {devices/lab_pin.sym} 150 30 0 0 {name=l10 lab=F2}
C {devices/lab_pin.sym} 130 0 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=R3 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l12 lab=F2}
C {devices/lab_pin.sym} 300 30 0 0 {name=l13 lab=F3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 0 0 0 {name=R4 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l15 lab=F3}
C {devices/lab_pin.sym} 450 30 0 0 {name=l16 lab=F4}
C {devices/lab_pin.sym} 430 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R5 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l18 lab=F4}
C {devices/lab_pin.sym} 600 30 0 0 {name=l19 lab=F5}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 750 0 0 0 {name=R6 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l21 lab=F5}
C {devices/lab_pin.sym} 750 30 0 0 {name=l22 lab=F6}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=R7 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l24 lab=F6}
C {devices/lab_pin.sym} 900 30 0 0 {name=l25 lab=F7}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 0 0 0 {name=R8 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l27 lab=F7}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l28 lab=F8}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=R9 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l30 lab=F8}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l31 lab=F9}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1350 0 0 0 {name=R10 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l33 lab=F9}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l34 lab=F10}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 0 0 0 {name=R11 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l36 lab=F10}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l37 lab=F11}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1650 0 0 0 {name=R12 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l39 lab=F11}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l40 lab=F12}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 0 0 0 {name=R13 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l42 lab=F12}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l43 lab=F13}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1950 0 0 0 {name=R14 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 -30 0 0 {name=l45 lab=F13}
C {devices/lab_pin.sym} 1950 30 0 0 {name=l46 lab=F14}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 0 0 0 {name=R15 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l48 lab=F14}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l49 lab=F15}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2250 0 0 0 {name=R16 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 -30 0 0 {name=l51 lab=F15}
C {devices/lab_pin.sym} 2250 30 0 0 {name=l52 lab=F16}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 0 0 0 {name=R17 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l54 lab=F16}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l55 lab=F17}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2550 0 0 0 {name=R18 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 -30 0 0 {name=l57 lab=F17}
C {devices/lab_pin.sym} 2550 30 0 0 {name=l58 lab=F18}
C {devices/lab_pin.sym} 2530 0 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 0 0 0 {name=R19 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l60 lab=F18}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l61 lab=F19}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2850 0 0 0 {name=R20 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2850 -30 0 0 {name=l63 lab=F19}
C {devices/lab_pin.sym} 2850 30 0 0 {name=l64 lab=F20}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 0 0 0 {name=R21 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l66 lab=F20}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l67 lab=F21}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3150 0 0 0 {name=R22 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3150 -30 0 0 {name=l69 lab=F21}
C {devices/lab_pin.sym} 3150 30 0 0 {name=l70 lab=F22}
C {devices/lab_pin.sym} 3130 0 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3300 0 0 0 {name=R23 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l72 lab=F22}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l73 lab=P}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l74 lab=VSS}
T {Rf unit 1.41 x 12.72 um, about 3.21 kohm; 23 units each side of P, narrow so the string adds little capacitance to the loop} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=R24 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l75 lab=P}
C {devices/lab_pin.sym} 0 330 0 0 {name=l76 lab=G1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 150 300 0 0 {name=R25 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 270 0 0 {name=l78 lab=G1}
C {devices/lab_pin.sym} 150 330 0 0 {name=l79 lab=G2}
C {devices/lab_pin.sym} 130 300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 300 0 0 {name=R26 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l81 lab=G2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l82 lab=G3}
C {devices/lab_pin.sym} 280 300 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 300 0 0 {name=R27 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 270 0 0 {name=l84 lab=G3}
C {devices/lab_pin.sym} 450 330 0 0 {name=l85 lab=G4}
C {devices/lab_pin.sym} 430 300 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=R28 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l87 lab=G4}
C {devices/lab_pin.sym} 600 330 0 0 {name=l88 lab=G5}
C {devices/lab_pin.sym} 580 300 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 750 300 0 0 {name=R29 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 270 0 0 {name=l90 lab=G5}
C {devices/lab_pin.sym} 750 330 0 0 {name=l91 lab=G6}
C {devices/lab_pin.sym} 730 300 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 300 0 0 {name=R30 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l93 lab=G6}
C {devices/lab_pin.sym} 900 330 0 0 {name=l94 lab=G7}
C {devices/lab_pin.sym} 880 300 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 300 0 0 {name=R31 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 270 0 0 {name=l96 lab=G7}
C {devices/lab_pin.sym} 1050 330 0 0 {name=l97 lab=G8}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 300 0 0 {name=R32 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l99 lab=G8}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l100 lab=G9}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1350 300 0 0 {name=R33 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 270 0 0 {name=l102 lab=G9}
C {devices/lab_pin.sym} 1350 330 0 0 {name=l103 lab=G10}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 300 0 0 {name=R34 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l105 lab=G10}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l106 lab=G11}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1650 300 0 0 {name=R35 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 270 0 0 {name=l108 lab=G11}
C {devices/lab_pin.sym} 1650 330 0 0 {name=l109 lab=G12}
C {devices/lab_pin.sym} 1630 300 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 300 0 0 {name=R36 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l111 lab=G12}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l112 lab=G13}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1950 300 0 0 {name=R37 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 270 0 0 {name=l114 lab=G13}
C {devices/lab_pin.sym} 1950 330 0 0 {name=l115 lab=G14}
C {devices/lab_pin.sym} 1930 300 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 300 0 0 {name=R38 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l117 lab=G14}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l118 lab=G15}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2250 300 0 0 {name=R39 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 270 0 0 {name=l120 lab=G15}
C {devices/lab_pin.sym} 2250 330 0 0 {name=l121 lab=G16}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 300 0 0 {name=R40 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l123 lab=G16}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l124 lab=G17}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2550 300 0 0 {name=R41 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 270 0 0 {name=l126 lab=G17}
C {devices/lab_pin.sym} 2550 330 0 0 {name=l127 lab=G18}
C {devices/lab_pin.sym} 2530 300 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 300 0 0 {name=R42 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l129 lab=G18}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l130 lab=G19}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2850 300 0 0 {name=R43 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2850 270 0 0 {name=l132 lab=G19}
C {devices/lab_pin.sym} 2850 330 0 0 {name=l133 lab=G20}
C {devices/lab_pin.sym} 2830 300 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 300 0 0 {name=R44 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l135 lab=G20}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l136 lab=G21}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3150 300 0 0 {name=R45 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3150 270 0 0 {name=l138 lab=G21}
C {devices/lab_pin.sym} 3150 330 0 0 {name=l139 lab=G22}
C {devices/lab_pin.sym} 3130 300 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3300 300 0 0 {name=R46 L=12.72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l141 lab=G22}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l142 lab=X}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 600 0 0 {name=R47 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l144 lab=IN}
C {devices/lab_pin.sym} 0 630 0 0 {name=l145 lab=N1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 150 600 0 0 {name=R48 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 570 0 0 {name=l147 lab=N1}
C {devices/lab_pin.sym} 150 630 0 0 {name=l148 lab=N2}
C {devices/lab_pin.sym} 130 600 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 600 0 0 {name=R49 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l150 lab=N2}
C {devices/lab_pin.sym} 300 630 0 0 {name=l151 lab=N3}
C {devices/lab_pin.sym} 280 600 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 450 600 0 0 {name=R50 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 570 0 0 {name=l153 lab=N3}
C {devices/lab_pin.sym} 450 630 0 0 {name=l154 lab=N4}
C {devices/lab_pin.sym} 430 600 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 600 0 0 {name=R51 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l156 lab=N4}
C {devices/lab_pin.sym} 600 630 0 0 {name=l157 lab=N5}
C {devices/lab_pin.sym} 580 600 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 750 600 0 0 {name=R52 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 570 0 0 {name=l159 lab=N5}
C {devices/lab_pin.sym} 750 630 0 0 {name=l160 lab=N6}
C {devices/lab_pin.sym} 730 600 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 600 0 0 {name=R53 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l162 lab=N6}
C {devices/lab_pin.sym} 900 630 0 0 {name=l163 lab=N7}
C {devices/lab_pin.sym} 880 600 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1050 600 0 0 {name=R54 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 570 0 0 {name=l165 lab=N7}
C {devices/lab_pin.sym} 1050 630 0 0 {name=l166 lab=N8}
C {devices/lab_pin.sym} 1030 600 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 600 0 0 {name=R55 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l168 lab=N8}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l169 lab=N9}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1350 600 0 0 {name=R56 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 570 0 0 {name=l171 lab=N9}
C {devices/lab_pin.sym} 1350 630 0 0 {name=l172 lab=N10}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 600 0 0 {name=R57 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l174 lab=N10}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l175 lab=N11}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1650 600 0 0 {name=R58 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 570 0 0 {name=l177 lab=N11}
C {devices/lab_pin.sym} 1650 630 0 0 {name=l178 lab=N12}
C {devices/lab_pin.sym} 1630 600 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 600 0 0 {name=R59 L=18.36 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l180 lab=N12}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l181 lab=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l182 lab=VSS}
T {Rin: 13 units of 2.85 x 18.36 um, about 2.24 kohm, wide for matching, so Rf/Rin scatters about 0.13% sigma; Rf / (Rin + 1 kohm) = 147.6 / 30.06 = 4.91, which centres the typical gain near 4.98} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 0 0 0 {name=C1 model=cap_mim_m3_1 W=73.3 L=73.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3750 -30 0 0 {name=l183 lab=P}
C {devices/lab_pin.sym} 3750 30 0 0 {name=l184 lab=VSS}
T {10.8 pF with Rf1 || Rf2 = 36.9 kohm gives 400 ns} 3790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3750 270 0 0 {name=l185 lab=X}
C {devices/lab_pin.sym} 3750 330 0 0 {name=l186 lab=Y}
T {Cint 2.5 pF, see note} 3790 240 0 0 0.2 0.2 {}
T {Cint sets the ramp at Y. The first harmonic at P is about 0.3 V (half of the 3.2 V square fundamental, then the pole at 2.1 MHz),} 0 900 0 0 0.2 0.2 {}
T {so about 4 uA reaches X and the ramp at the crossing is 4 uA / Cint, 1.6 mV/ns for 2.5 pF. Y then swings about 120 mV peak,} 0 930 0 0 0.2 0.2 {}
T {which keeps the op-amp linear and its output far from either rail.} 0 960 0 0 0.2 0.2 {}
