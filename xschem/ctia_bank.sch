v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ctia_bank.sch        feedback bank with T-switch reset
================================================================} -900 -1050 0 0 0.4 0.4 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -770 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -740 0 0 {name=p3 lab=IN}
C {iopin.sym} -900 -710 0 0 {name=p4 lab=VINT}
C {iopin.sym} -900 -680 0 0 {name=p5 lab=VREF}
C {ipin.sym} -900 -650 0 0 {name=p6 lab=RST}
C {ipin.sym} -900 -620 0 0 {name=p7 lab=G1}
C {ipin.sym} -900 -590 0 0 {name=p8 lab=G2}
C {opin.sym} -900 -560 0 0 {name=p9 lab=RSTS}
T {feedback units, 50 fF each} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -750 0 0 {name=C1 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -780 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 -720 0 0 {name=l2 lab=VINT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -750 0 0 {name=C2 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -780 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 200 -720 0 0 {name=l4 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -750 0 0 {name=C3 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -780 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 400 -720 0 0 {name=l6 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -750 0 0 {name=C4 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -780 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 600 -720 0 0 {name=l8 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -750 0 0 {name=C5 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -780 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 800 -720 0 0 {name=l10 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -750 0 0 {name=C6 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -780 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 1000 -720 0 0 {name=l12 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -750 0 0 {name=C7 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -780 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 1200 -720 0 0 {name=l14 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -750 0 0 {name=C8 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -780 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 1400 -720 0 0 {name=l16 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -750 0 0 {name=C9 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -780 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 1600 -720 0 0 {name=l18 lab=B3}
T {W = L = 4.76 um: 48.2 fF of device, 50 fF with the drawn wiring at tt} 0 -650 0 0 0.2 0.2 {}
T {range 2: G1 or RST, break-before-make, logic PMOS at L 0.2, 0.15 leaks 35 nA at ff_hot} 0 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -250 0 0 {name=M1 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -280 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -420 -250 0 0 {name=l20 lab=RST}
C {lab_pin.sym} -380 -220 0 1 {name=l21 lab=RSTB}
C {lab_pin.sym} -380 -250 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -80 0 1 {name=l23 lab=RSTB}
C {lab_pin.sym} -420 -50 0 0 {name=l24 lab=RST}
C {lab_pin.sym} -380 -20 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -380 -50 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M3 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l28 lab=G1}
C {lab_pin.sym} 20 -220 0 1 {name=l29 lab=N2E}
C {lab_pin.sym} 20 -250 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M4 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l31 lab=N2E}
C {lab_pin.sym} 180 -250 0 0 {name=l32 lab=RST}
C {lab_pin.sym} 220 -220 0 1 {name=l33 lab=E2B}
C {lab_pin.sym} 220 -250 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l35 lab=E2B}
C {lab_pin.sym} -20 -50 0 0 {name=l36 lab=G1}
C {lab_pin.sym} 20 -20 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l39 lab=E2B}
C {lab_pin.sym} 180 -50 0 0 {name=l40 lab=RST}
C {lab_pin.sym} 220 -20 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M7 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l44 lab=E2B}
C {lab_pin.sym} 420 -220 0 1 {name=l45 lab=E2}
C {lab_pin.sym} 420 -250 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l47 lab=E2}
C {lab_pin.sym} 380 -50 0 0 {name=l48 lab=E2B}
C {lab_pin.sym} 420 -20 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M9 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 580 -250 0 0 {name=l52 lab=E2B}
C {lab_pin.sym} 620 -220 0 1 {name=l53 lab=N2V}
C {lab_pin.sym} 620 -250 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M10 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l55 lab=N2V}
C {lab_pin.sym} 780 -250 0 0 {name=l56 lab=D2R}
C {lab_pin.sym} 820 -220 0 1 {name=l57 lab=Z2V}
C {lab_pin.sym} 820 -250 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l59 lab=Z2V}
C {lab_pin.sym} 580 -50 0 0 {name=l60 lab=E2B}
C {lab_pin.sym} 620 -20 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l63 lab=Z2V}
C {lab_pin.sym} 780 -50 0 0 {name=l64 lab=D2R}
C {lab_pin.sym} 820 -20 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=M13 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 980 -250 0 0 {name=l68 lab=E2}
C {lab_pin.sym} 1020 -220 0 1 {name=l69 lab=N2R}
C {lab_pin.sym} 1020 -250 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M14 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l71 lab=N2R}
C {lab_pin.sym} 1180 -250 0 0 {name=l72 lab=D2V}
C {lab_pin.sym} 1220 -220 0 1 {name=l73 lab=Z2R}
C {lab_pin.sym} 1220 -250 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l75 lab=Z2R}
C {lab_pin.sym} 980 -50 0 0 {name=l76 lab=E2}
C {lab_pin.sym} 1020 -20 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1020 -50 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l79 lab=Z2R}
C {lab_pin.sym} 1180 -50 0 0 {name=l80 lab=D2V}
C {lab_pin.sym} 1220 -20 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=M17 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1380 -250 0 0 {name=l84 lab=Z2V}
C {lab_pin.sym} 1420 -220 0 1 {name=l85 lab=Z2VB}
C {lab_pin.sym} 1420 -250 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l87 lab=Z2VB}
C {lab_pin.sym} 1380 -50 0 0 {name=l88 lab=Z2V}
C {lab_pin.sym} 1420 -20 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1420 -50 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=M19 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1580 -250 0 0 {name=l92 lab=Z2VB}
C {lab_pin.sym} 1620 -220 0 1 {name=l93 lab=D2V}
C {lab_pin.sym} 1620 -250 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l95 lab=D2V}
C {lab_pin.sym} 1580 -50 0 0 {name=l96 lab=Z2VB}
C {lab_pin.sym} 1620 -20 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1620 -50 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=M21 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1780 -250 0 0 {name=l100 lab=Z2R}
C {lab_pin.sym} 1820 -220 0 1 {name=l101 lab=Z2RB}
C {lab_pin.sym} 1820 -250 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -80 0 1 {name=l103 lab=Z2RB}
C {lab_pin.sym} 1780 -50 0 0 {name=l104 lab=Z2R}
C {lab_pin.sym} 1820 -20 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1820 -50 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=M23 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1980 -250 0 0 {name=l108 lab=Z2RB}
C {lab_pin.sym} 2020 -220 0 1 {name=l109 lab=D2R}
C {lab_pin.sym} 2020 -250 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l111 lab=D2R}
C {lab_pin.sym} 1980 -50 0 0 {name=l112 lab=Z2RB}
C {lab_pin.sym} 2020 -20 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2020 -50 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -250 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l115 lab=B2}
C {lab_pin.sym} 2180 -250 0 0 {name=l116 lab=Z2V}
C {lab_pin.sym} 2220 -220 0 1 {name=l117 lab=VINT}
C {lab_pin.sym} 2220 -250 0 1 {name=l118 lab=VSS}
T {lvt pair, 0.6 V of drive at 1.1 V} 2240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -250 0 0 {name=M26 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l119 lab=B2}
C {lab_pin.sym} 2380 -250 0 0 {name=l120 lab=Z2VB}
C {lab_pin.sym} 2420 -220 0 1 {name=l121 lab=VINT}
C {lab_pin.sym} 2420 -250 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -250 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 1 {name=l123 lab=B2}
C {lab_pin.sym} 2580 -250 0 0 {name=l124 lab=Z2R}
C {lab_pin.sym} 2620 -220 0 1 {name=l125 lab=VREF}
C {lab_pin.sym} 2620 -250 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -250 0 0 {name=M28 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 1 {name=l127 lab=B2}
C {lab_pin.sym} 2780 -250 0 0 {name=l128 lab=Z2RB}
C {lab_pin.sym} 2820 -220 0 1 {name=l129 lab=VREF}
C {lab_pin.sym} 2820 -250 0 1 {name=l130 lab=VDD}
T {range 3: G2 or RST, break-before-make} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M29 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l132 lab=G2}
C {lab_pin.sym} 20 280 0 1 {name=l133 lab=N3E}
C {lab_pin.sym} 20 250 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=M30 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l135 lab=N3E}
C {lab_pin.sym} 180 250 0 0 {name=l136 lab=RST}
C {lab_pin.sym} 220 280 0 1 {name=l137 lab=E3B}
C {lab_pin.sym} 220 250 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l139 lab=E3B}
C {lab_pin.sym} -20 450 0 0 {name=l140 lab=G2}
C {lab_pin.sym} 20 480 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l143 lab=E3B}
C {lab_pin.sym} 180 450 0 0 {name=l144 lab=RST}
C {lab_pin.sym} 220 480 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M33 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 380 250 0 0 {name=l148 lab=E3B}
C {lab_pin.sym} 420 280 0 1 {name=l149 lab=E3}
C {lab_pin.sym} 420 250 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l151 lab=E3}
C {lab_pin.sym} 380 450 0 0 {name=l152 lab=E3B}
C {lab_pin.sym} 420 480 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M35 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l156 lab=E3B}
C {lab_pin.sym} 620 280 0 1 {name=l157 lab=N3V}
C {lab_pin.sym} 620 250 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M36 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l159 lab=N3V}
C {lab_pin.sym} 780 250 0 0 {name=l160 lab=D3R}
C {lab_pin.sym} 820 280 0 1 {name=l161 lab=Z3V}
C {lab_pin.sym} 820 250 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l163 lab=Z3V}
C {lab_pin.sym} 580 450 0 0 {name=l164 lab=E3B}
C {lab_pin.sym} 620 480 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l167 lab=Z3V}
C {lab_pin.sym} 780 450 0 0 {name=l168 lab=D3R}
C {lab_pin.sym} 820 480 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M39 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l172 lab=E3}
C {lab_pin.sym} 1020 280 0 1 {name=l173 lab=N3R}
C {lab_pin.sym} 1020 250 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M40 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l175 lab=N3R}
C {lab_pin.sym} 1180 250 0 0 {name=l176 lab=D3V}
C {lab_pin.sym} 1220 280 0 1 {name=l177 lab=Z3R}
C {lab_pin.sym} 1220 250 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l179 lab=Z3R}
C {lab_pin.sym} 980 450 0 0 {name=l180 lab=E3}
C {lab_pin.sym} 1020 480 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l183 lab=Z3R}
C {lab_pin.sym} 1180 450 0 0 {name=l184 lab=D3V}
C {lab_pin.sym} 1220 480 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=M43 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1380 250 0 0 {name=l188 lab=Z3V}
C {lab_pin.sym} 1420 280 0 1 {name=l189 lab=Z3VB}
C {lab_pin.sym} 1420 250 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l191 lab=Z3VB}
C {lab_pin.sym} 1380 450 0 0 {name=l192 lab=Z3V}
C {lab_pin.sym} 1420 480 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1420 450 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M45 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1580 250 0 0 {name=l196 lab=Z3VB}
C {lab_pin.sym} 1620 280 0 1 {name=l197 lab=D3V}
C {lab_pin.sym} 1620 250 0 1 {name=l198 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l199 lab=D3V}
C {lab_pin.sym} 1580 450 0 0 {name=l200 lab=Z3VB}
C {lab_pin.sym} 1620 480 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1620 450 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M47 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1780 250 0 0 {name=l204 lab=Z3R}
C {lab_pin.sym} 1820 280 0 1 {name=l205 lab=Z3RB}
C {lab_pin.sym} 1820 250 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l207 lab=Z3RB}
C {lab_pin.sym} 1780 450 0 0 {name=l208 lab=Z3R}
C {lab_pin.sym} 1820 480 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=M49 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1980 250 0 0 {name=l212 lab=Z3RB}
C {lab_pin.sym} 2020 280 0 1 {name=l213 lab=D3R}
C {lab_pin.sym} 2020 250 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l215 lab=D3R}
C {lab_pin.sym} 1980 450 0 0 {name=l216 lab=Z3RB}
C {lab_pin.sym} 2020 480 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2020 450 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 250 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l219 lab=B3}
C {lab_pin.sym} 2180 250 0 0 {name=l220 lab=Z3V}
C {lab_pin.sym} 2220 280 0 1 {name=l221 lab=VINT}
C {lab_pin.sym} 2220 250 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 250 0 0 {name=M52 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l223 lab=B3}
C {lab_pin.sym} 2380 250 0 0 {name=l224 lab=Z3VB}
C {lab_pin.sym} 2420 280 0 1 {name=l225 lab=VINT}
C {lab_pin.sym} 2420 250 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 250 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l227 lab=B3}
C {lab_pin.sym} 2580 250 0 0 {name=l228 lab=Z3R}
C {lab_pin.sym} 2620 280 0 1 {name=l229 lab=VREF}
C {lab_pin.sym} 2620 250 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 250 0 0 {name=M54 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l231 lab=B3}
C {lab_pin.sym} 2780 250 0 0 {name=l232 lab=Z3RB}
C {lab_pin.sym} 2820 280 0 1 {name=l233 lab=VREF}
C {lab_pin.sym} 2820 250 0 1 {name=l234 lab=VDD}
T {reset release delay, 240 to 330 ns} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M55 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l236 lab=RSTB}
C {lab_pin.sym} 20 780 0 1 {name=l237 lab=RDS}
C {lab_pin.sym} 20 750 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M56 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l239 lab=RDS}
C {lab_pin.sym} -20 950 0 0 {name=l240 lab=RSTB}
C {lab_pin.sym} 20 980 0 1 {name=l241 lab=RDN1}
C {lab_pin.sym} 20 950 0 1 {name=l242 lab=VSS}
T {four L 8 in series on 0.5 pF, reset loop settles the group step first} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=M57 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l243 lab=RDN1}
C {lab_pin.sym} -20 1150 0 0 {name=l244 lab=RSTB}
C {lab_pin.sym} 20 1180 0 1 {name=l245 lab=RDN2}
C {lab_pin.sym} 20 1150 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 950 0 0 {name=M90 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 920 0 1 {name=l383 lab=RDN2}
C {lab_pin.sym} -270 950 0 0 {name=l384 lab=RSTB}
C {lab_pin.sym} -230 980 0 1 {name=l385 lab=RDN3}
C {lab_pin.sym} -230 950 0 1 {name=l386 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 1150 0 0 {name=M91 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 1120 0 1 {name=l387 lab=RDN3}
C {lab_pin.sym} -270 1150 0 0 {name=l388 lab=RSTB}
C {lab_pin.sym} -230 1180 0 1 {name=l389 lab=VSS}
C {lab_pin.sym} -230 1150 0 1 {name=l390 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 750 0 0 {name=C10 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 720 0 0 {name=l247 lab=RDS}
C {lab_pin.sym} 250 780 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 750 0 0 {name=M58 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 720 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 430 750 0 0 {name=l250 lab=RDS}
C {lab_pin.sym} 470 780 0 1 {name=l251 lab=RDSB}
C {lab_pin.sym} 470 750 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 950 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 920 0 1 {name=l253 lab=RDSB}
C {lab_pin.sym} 430 950 0 0 {name=l254 lab=RDS}
C {lab_pin.sym} 470 980 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 470 950 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 750 0 0 {name=M60 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 720 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 630 750 0 0 {name=l258 lab=RDSB}
C {lab_pin.sym} 670 780 0 1 {name=l259 lab=RSTD}
C {lab_pin.sym} 670 750 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 950 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 920 0 1 {name=l261 lab=RSTD}
C {lab_pin.sym} 630 950 0 0 {name=l262 lab=RDSB}
C {lab_pin.sym} 670 980 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 670 950 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 750 0 0 {name=M62 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 720 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 830 750 0 0 {name=l266 lab=RST}
C {lab_pin.sym} 870 780 0 1 {name=l267 lab=NTE}
C {lab_pin.sym} 870 750 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 750 0 0 {name=M63 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 720 0 1 {name=l269 lab=NTE}
C {lab_pin.sym} 1030 750 0 0 {name=l270 lab=RSTD}
C {lab_pin.sym} 1070 780 0 1 {name=l271 lab=ETB}
C {lab_pin.sym} 1070 750 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 950 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 920 0 1 {name=l273 lab=ETB}
C {lab_pin.sym} 830 950 0 0 {name=l274 lab=RST}
C {lab_pin.sym} 870 980 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 870 950 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 950 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 920 0 1 {name=l277 lab=ETB}
C {lab_pin.sym} 1030 950 0 0 {name=l278 lab=RSTD}
C {lab_pin.sym} 1070 980 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1070 950 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 750 0 0 {name=M66 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 720 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1230 750 0 0 {name=l282 lab=ETB}
C {lab_pin.sym} 1270 780 0 1 {name=l283 lab=ET}
C {lab_pin.sym} 1270 750 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 950 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 920 0 1 {name=l285 lab=ET}
C {lab_pin.sym} 1230 950 0 0 {name=l286 lab=ETB}
C {lab_pin.sym} 1270 980 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1270 950 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 750 0 0 {name=M68 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 720 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 1430 750 0 0 {name=l290 lab=ETB}
C {lab_pin.sym} 1470 780 0 1 {name=l291 lab=NTV}
C {lab_pin.sym} 1470 750 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 750 0 0 {name=M69 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 720 0 1 {name=l293 lab=NTV}
C {lab_pin.sym} 1630 750 0 0 {name=l294 lab=DTR}
C {lab_pin.sym} 1670 780 0 1 {name=l295 lab=RSTS}
C {lab_pin.sym} 1670 750 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 950 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 920 0 1 {name=l297 lab=RSTS}
C {lab_pin.sym} 1430 950 0 0 {name=l298 lab=ETB}
C {lab_pin.sym} 1470 980 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1470 950 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 950 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 920 0 1 {name=l301 lab=RSTS}
C {lab_pin.sym} 1630 950 0 0 {name=l302 lab=DTR}
C {lab_pin.sym} 1670 980 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1670 950 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 750 0 0 {name=M72 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 720 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 1830 750 0 0 {name=l306 lab=ET}
C {lab_pin.sym} 1870 780 0 1 {name=l307 lab=NTR}
C {lab_pin.sym} 1870 750 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 750 0 0 {name=M73 L=0.2 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 720 0 1 {name=l309 lab=NTR}
C {lab_pin.sym} 2030 750 0 0 {name=l310 lab=DTV}
C {lab_pin.sym} 2070 780 0 1 {name=l311 lab=ZTR}
C {lab_pin.sym} 2070 750 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 950 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 920 0 1 {name=l313 lab=ZTR}
C {lab_pin.sym} 1830 950 0 0 {name=l314 lab=ET}
C {lab_pin.sym} 1870 980 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1870 950 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 950 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 920 0 1 {name=l317 lab=ZTR}
C {lab_pin.sym} 2030 950 0 0 {name=l318 lab=DTV}
C {lab_pin.sym} 2070 980 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2070 950 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2250 750 0 0 {name=M76 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 720 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2230 750 0 0 {name=l322 lab=RSTS}
C {lab_pin.sym} 2270 780 0 1 {name=l323 lab=ZTVB}
C {lab_pin.sym} 2270 750 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 950 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 920 0 1 {name=l325 lab=ZTVB}
C {lab_pin.sym} 2230 950 0 0 {name=l326 lab=RSTS}
C {lab_pin.sym} 2270 980 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2270 950 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2450 750 0 0 {name=M78 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 720 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2430 750 0 0 {name=l330 lab=ZTVB}
C {lab_pin.sym} 2470 780 0 1 {name=l331 lab=DTV}
C {lab_pin.sym} 2470 750 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2450 950 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 920 0 1 {name=l333 lab=DTV}
C {lab_pin.sym} 2430 950 0 0 {name=l334 lab=ZTVB}
C {lab_pin.sym} 2470 980 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2470 950 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2650 750 0 0 {name=M80 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 720 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 2630 750 0 0 {name=l338 lab=ZTR}
C {lab_pin.sym} 2670 780 0 1 {name=l339 lab=ZTRB}
C {lab_pin.sym} 2670 750 0 1 {name=l340 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2650 950 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 920 0 1 {name=l341 lab=ZTRB}
C {lab_pin.sym} 2630 950 0 0 {name=l342 lab=ZTR}
C {lab_pin.sym} 2670 980 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 2670 950 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2850 750 0 0 {name=M82 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 720 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 2830 750 0 0 {name=l346 lab=ZTRB}
C {lab_pin.sym} 2870 780 0 1 {name=l347 lab=DTR}
C {lab_pin.sym} 2870 750 0 1 {name=l348 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2850 950 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 920 0 1 {name=l349 lab=DTR}
C {lab_pin.sym} 2830 950 0 0 {name=l350 lab=ZTRB}
C {lab_pin.sym} 2870 980 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2870 950 0 1 {name=l352 lab=VSS}
T {reset T switch: on IN, no VDD well and no gate high at VDD; lvt PMOS halves carry it at ss} 0 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=M84 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l353 lab=IN}
C {lab_pin.sym} -20 1600 0 0 {name=l354 lab=RSTS}
C {lab_pin.sym} 20 1630 0 1 {name=l355 lab=MID}
C {lab_pin.sym} 20 1600 0 1 {name=l356 lab=VSS}
T {5.5 kohm both gates at ss_cold, limit 17} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=M85 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l357 lab=IN}
C {lab_pin.sym} 180 1600 0 0 {name=l358 lab=DZ}
C {lab_pin.sym} 220 1630 0 1 {name=l359 lab=MID}
C {lab_pin.sym} 220 1600 0 1 {name=l360 lab=MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=M86 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l361 lab=MID}
C {lab_pin.sym} 380 1600 0 0 {name=l362 lab=RSTS}
C {lab_pin.sym} 420 1630 0 1 {name=l363 lab=VINT}
C {lab_pin.sym} 420 1600 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=M87 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l365 lab=MID}
C {lab_pin.sym} 580 1600 0 0 {name=l366 lab=ZTVB}
C {lab_pin.sym} 620 1630 0 1 {name=l367 lab=VINT}
C {lab_pin.sym} 620 1600 0 1 {name=l368 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=M88 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l369 lab=MID}
C {lab_pin.sym} 780 1600 0 0 {name=l370 lab=ZTR}
C {lab_pin.sym} 820 1630 0 1 {name=l371 lab=VREF}
C {lab_pin.sym} 820 1600 0 1 {name=l372 lab=VSS}
T {midpoint to VREF while integrating} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1600 0 0 {name=M89 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l373 lab=MID}
C {lab_pin.sym} 980 1600 0 0 {name=l374 lab=ZTRB}
C {lab_pin.sym} 1020 1630 0 1 {name=l375 lab=VREF}
C {lab_pin.sym} 1020 1600 0 1 {name=l376 lab=VDD}
T {injection dummy on IN, gate high from VDD sampled at the release} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=M93 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l403 lab=IN}
C {lab_pin.sym} -20 1900 0 0 {name=l404 lab=DZ}
C {lab_pin.sym} 20 1930 0 1 {name=l405 lab=IN}
C {lab_pin.sym} 20 1900 0 1 {name=l406 lab=VSS}
T {same device as M84: its channel takes back M84's charge at every VDD and corner} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1900 0 0 {name=M92 L=0.35 W=4.3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l395 lab=IN}
C {lab_pin.sym} 180 1900 0 0 {name=l396 lab=RSTS}
C {lab_pin.sym} 220 1930 0 1 {name=l397 lab=IN}
C {lab_pin.sym} 220 1900 0 1 {name=l398 lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=M94 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l407 lab=VDDS}
C {lab_pin.sym} 380 1900 0 0 {name=l408 lab=RSTS}
C {lab_pin.sym} 420 1930 0 1 {name=l409 lab=DZ}
C {lab_pin.sym} 420 1900 0 1 {name=l410 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M95 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l411 lab=DZ}
C {lab_pin.sym} 380 2100 0 0 {name=l412 lab=RSTS}
C {lab_pin.sym} 420 2130 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l414 lab=VSS}
T {dummy driver on VDDS, M95 at L 2 leaks little from DZ} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1900 0 0 {name=M96 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 780 1900 0 0 {name=l416 lab=ZTVB}
C {lab_pin.sym} 820 1930 0 1 {name=l417 lab=VDDS}
C {lab_pin.sym} 820 1900 0 1 {name=l418 lab=VDD}
T {samples VDD while RSTS is high, off while integrating; hvt, L 0.5: little subthreshold ripple into VDDS} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 2200 0 0 {name=M98 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l425 lab=VDD}
C {lab_pin.sym} 780 2200 0 0 {name=l426 lab=VDDS}
C {lab_pin.sym} 820 2230 0 1 {name=l427 lab=VDDS}
C {lab_pin.sym} 820 2200 0 1 {name=l428 lab=VDD}
T {keeper, hvt at L 1: holds VDDS within a subthreshold Vsg of VDD against leakage and gives it a DC point, with little conductance for VDD's ripple} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1900 0 0 {name=C11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l419 lab=VDDS}
C {lab_pin.sym} 1200 1930 0 0 {name=l420 lab=VSS}
T {0.21 pF hold for VDDS, bottom plate on VSS: DZ and the M85 gate take about 8% of it} 1240 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1900 0 0 {name=CW6 value=4.8f lvs_ignore=open}
C {lab_pin.sym} 1600 1870 0 0 {name=l423 lab=IN}
C {lab_pin.sym} 1600 1930 0 0 {name=l424 lab=DZ}
T {injection trim, a DZ plate under IN's metal 5; DZ rises by VDDS at the release} 1640 1840 0 0 0.2 0.2 {}
T {estimated wire loads} 1360 1480 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 1600 0 0 {name=CW1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1400 1570 0 0 {name=l377 lab=B2}
C {lab_pin.sym} 1400 1630 0 0 {name=l378 lab=VSS}
C {devices/capa.sym} 1600 1600 0 0 {name=CW2 value=6f lvs_ignore=open}
C {lab_pin.sym} 1600 1570 0 0 {name=l379 lab=B3}
C {lab_pin.sym} 1600 1630 0 0 {name=l380 lab=VSS}
C {devices/capa.sym} 1800 1600 0 0 {name=CW3 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 1570 0 0 {name=l381 lab=MID}
C {lab_pin.sym} 1800 1630 0 0 {name=l382 lab=VSS}
C {devices/capa.sym} 2000 1600 0 0 {name=CW4 value=0.56f lvs_ignore=open}
C {lab_pin.sym} 2000 1570 0 0 {name=l399 lab=IN}
C {lab_pin.sym} 2000 1630 0 0 {name=l400 lab=RSTS}
T {drawn RSTS to IN} 2040 1540 0 0 0.2 0.2 {}
