v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -900 -510 0 0 {name=p4 lab=INN}
C {opin.sym} -900 -480 0 0 {name=p5 lab=OUT}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=RST}
C {ipin.sym} -900 -420 0 0 {name=p7 lab=IBAMP}
C {ipin.sym} -900 -390 0 0 {name=p8 lab=EN}
T {input stage} -40 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M3 L=2 W=3 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=XM}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=XM}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
T {L 2 for gain, small W keeps the mirror pole high} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -500 0 0 {name=M4 L=2 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -530 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 230 -500 0 0 {name=l6 lab=XM}
C {lab_pin.sym} 270 -470 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 270 -500 0 1 {name=l8 lab=VDD}
T {4:3, the surplus 0.2 uA feeds the class-AB pair} 290 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M21 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l9 lab=XM}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 20 -220 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=VSS}
T {cascode, 0.25 V left to the pair} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=M22 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -280 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 230 -250 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 270 -220 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 270 -250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {W/L 4, weak inversion at 0.5 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 230 0 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 270 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 270 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=M24 L=2 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l26 lab=PB1}
C {lab_pin.sym} 520 -470 0 1 {name=l27 lab=VCN}
C {lab_pin.sym} 520 -500 0 1 {name=l28 lab=VDD}
T {2 units of M9, 0.2 uA} 540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M23 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l29 lab=VCN}
C {lab_pin.sym} 480 -250 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 520 -220 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 520 -250 0 1 {name=l32 lab=VSS}
T {W/L 1/38 above TAIL, tracks the pair} 540 -310 0 0 0.2 0.2 {}
T {adaptive tail} -40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M25 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=XM}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=BOOST}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {1 finger of M3, copies a third of the M1 current} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=M26 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l37 lab=BOOST}
C {lab_pin.sym} 230 600 0 0 {name=l38 lab=BOOST}
C {lab_pin.sym} 270 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 270 600 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M27 L=2 W=2.4 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 480 600 0 0 {name=l42 lab=BOOST}
C {lab_pin.sym} 520 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l44 lab=VSS}
T {2.4:1, loop gain 0.4 at balance and 0.8 in slew} 540 540 0 0 0.2 0.2 {}
T {bias mirrors, 0.1 uA per finger} -40 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=2 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l45 lab=IBAMP}
C {lab_pin.sym} -20 300 0 0 {name=l46 lab=IBAMP}
C {lab_pin.sym} 20 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l48 lab=VSS}
T {200 nA diode} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=M6 L=2 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 230 300 0 0 {name=l50 lab=IBAMP}
C {lab_pin.sym} 270 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 270 300 0 1 {name=l52 lab=VSS}
T {fixed tail 1.2 uA, 0.2 uA of it for M23} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l53 lab=PB2}
C {lab_pin.sym} 480 300 0 0 {name=l54 lab=IBAMP}
C {lab_pin.sym} 520 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l56 lab=VSS}
T {PMOS stack 0.1 uA} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=M8 L=2 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l57 lab=NG}
C {lab_pin.sym} 730 300 0 0 {name=l58 lab=IBAMP}
C {lab_pin.sym} 770 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 770 300 0 1 {name=l60 lab=VSS}
T {class-AB pair 0.2 uA} 790 240 0 0 0.2 0.2 {}
T {class-AB control, translinear loops} 760 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=M9 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l62 lab=PB1}
C {lab_pin.sym} 820 -470 0 1 {name=l63 lab=PB1}
C {lab_pin.sym} 820 -500 0 1 {name=l64 lab=VDD}
T {PMOS loop at L 2, W/L 1/5} 840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -250 0 0 {name=M10 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l65 lab=PB1}
C {lab_pin.sym} 780 -250 0 0 {name=l66 lab=PB2}
C {lab_pin.sym} 820 -220 0 1 {name=l67 lab=PB2}
C {lab_pin.sym} 820 -250 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -500 0 0 {name=M11 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -530 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1030 -500 0 0 {name=l70 lab=PB1}
C {lab_pin.sym} 1070 -470 0 1 {name=l71 lab=NB2}
C {lab_pin.sym} 1070 -500 0 1 {name=l72 lab=VDD}
T {feeds the NMOS stack} 1090 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -250 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 1 {name=l73 lab=NB2}
C {lab_pin.sym} 1030 -250 0 0 {name=l74 lab=NB2}
C {lab_pin.sym} 1070 -220 0 1 {name=l75 lab=NB1}
C {lab_pin.sym} 1070 -250 0 1 {name=l76 lab=VSS}
T {NMOS loop at L 0.5} 1090 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M13 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l77 lab=NB1}
C {lab_pin.sym} 1030 0 0 0 {name=l78 lab=NB1}
C {lab_pin.sym} 1070 30 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1070 0 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -250 0 0 {name=M14 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l81 lab=PG}
C {lab_pin.sym} 1280 -250 0 0 {name=l82 lab=PB2}
C {lab_pin.sym} 1320 -220 0 1 {name=l83 lab=NG}
C {lab_pin.sym} 1320 -250 0 1 {name=l84 lab=VDD}
T {floating pair, 0.1 uA each} 1340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -250 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -280 0 1 {name=l85 lab=PG}
C {lab_pin.sym} 1530 -250 0 0 {name=l86 lab=NB2}
C {lab_pin.sym} 1570 -220 0 1 {name=l87 lab=NG}
C {lab_pin.sym} 1570 -250 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 50 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 20 0 0 {name=l89 lab=PG}
C {lab_pin.sym} 1450 80 0 0 {name=l90 lab=NG}
T {400 fF, ties NG to PG at high frequency} 1490 -10 0 0 0.2 0.2 {}
T {push-pull output} 1810 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -500 0 0 {name=M16 L=1 W=3.78 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 -530 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1830 -500 0 0 {name=l92 lab=PG}
C {lab_pin.sym} 1870 -470 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 1870 -500 0 1 {name=l94 lab=VDD}
T {L 1: a quarter of the gate on PG, margin at ff, -40 C} 1890 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=M17 L=0.5 W=7.2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 1 {name=l95 lab=OUT}
C {lab_pin.sym} 1830 0 0 0 {name=l96 lab=NG}
C {lab_pin.sym} 1870 30 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1870 0 0 1 {name=l98 lab=VSS}
T {14 units of M13: light on NG, gain at 85 C and low OUT} 1890 -60 0 0 0.2 0.2 {}
T {Miller compensation} 2110 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -500 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2150 -530 0 0 {name=l99 lab=ZP}
C {lab_pin.sym} 2150 -470 0 0 {name=l100 lab=OUT}
T {150 fF, 7 MHz crossover with the drawn parasitics} 2190 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2350 -500 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2350 -530 0 0 {name=l101 lab=PG}
C {lab_pin.sym} 2350 -470 0 0 {name=l102 lab=ZP}
C {lab_pin.sym} 2330 -500 0 0 {name=l103 lab=VSS}
T {138 kohm, zero near the output pole} 2390 -560 0 0 0.2 0.2 {}
T {reset compensation} 2610 -670 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 -500 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2650 -530 0 0 {name=l104 lab=ZR}
C {lab_pin.sym} 2650 -470 0 0 {name=l105 lab=OUT}
T {810 fF added while RST is high} 2690 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 -500 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 -530 0 1 {name=l106 lab=ZQ}
C {lab_pin.sym} 2830 -500 0 0 {name=l107 lab=RSTB}
C {lab_pin.sym} 2870 -470 0 1 {name=l108 lab=ZR}
C {lab_pin.sym} 2870 -500 0 1 {name=l109 lab=VDD}
T {switch on the PG side} 2890 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3050 -500 0 0 {name=R2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3050 -530 0 0 {name=l140 lab=PG}
C {lab_pin.sym} 3050 -470 0 0 {name=l141 lab=ZQ}
C {lab_pin.sym} 3030 -500 0 0 {name=l142 lab=VSS}
T {40 kohm of its own: with R1 the reset zero sat at 1.4 MHz} 3090 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -150 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -180 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 2830 -150 0 0 {name=l111 lab=RST}
C {lab_pin.sym} 2870 -120 0 1 {name=l112 lab=RSTB}
C {lab_pin.sym} 2870 -150 0 1 {name=l113 lab=VDD}
T {RST inverter} 2890 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 100 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 70 0 1 {name=l114 lab=RSTB}
C {lab_pin.sym} 2830 100 0 0 {name=l115 lab=RST}
C {lab_pin.sym} 2870 130 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2870 100 0 1 {name=l117 lab=VSS}
T {estimated wire loads} 3110 -370 0 0 0.3 0.3 {}
C {devices/capa.sym} 3150 -250 0 0 {name=CW1 value=3f lvs_ignore=open}
C {lab_pin.sym} 3150 -280 0 0 {name=l118 lab=PG}
C {lab_pin.sym} 3150 -220 0 0 {name=l119 lab=VSS}
C {devices/capa.sym} 3350 -250 0 0 {name=CW2 value=3f lvs_ignore=open}
C {lab_pin.sym} 3350 -280 0 0 {name=l120 lab=NG}
C {lab_pin.sym} 3350 -220 0 0 {name=l121 lab=VSS}
C {devices/capa.sym} 3550 -250 0 0 {name=CW3 value=2f lvs_ignore=open}
C {lab_pin.sym} 3550 -280 0 0 {name=l122 lab=XM}
C {lab_pin.sym} 3550 -220 0 0 {name=l123 lab=VSS}
C {devices/capa.sym} 3750 -250 0 0 {name=CW4 value=5f lvs_ignore=open}
C {lab_pin.sym} 3750 -280 0 0 {name=l124 lab=OUT}
C {lab_pin.sym} 3750 -220 0 0 {name=l125 lab=VSS}
T {standby: EN low parks every loop and the output} -40 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M28 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 20 930 0 1 {name=l203 lab=ENB}
C {lab_pin.sym} 20 900 0 1 {name=l204 lab=VDD}
T {EN inverter} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l205 lab=ENB}
C {lab_pin.sym} -20 1150 0 0 {name=l206 lab=EN}
C {lab_pin.sym} 20 1180 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 900 0 0 {name=M30 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 870 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 230 900 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 270 930 0 1 {name=l211 lab=PG}
C {lab_pin.sym} 270 900 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M31 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 480 900 0 0 {name=l214 lab=EN}
C {lab_pin.sym} 520 930 0 1 {name=l215 lab=XM}
C {lab_pin.sym} 520 900 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 900 0 0 {name=M32 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 870 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 730 900 0 0 {name=l218 lab=EN}
C {lab_pin.sym} 770 930 0 1 {name=l219 lab=PB1}
C {lab_pin.sym} 770 900 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M33 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l222 lab=EN}
C {lab_pin.sym} 1020 930 0 1 {name=l223 lab=PB2}
C {lab_pin.sym} 1020 900 0 1 {name=l224 lab=VDD}
T {pull-ups, output PMOS, mirror and PMOS loop off} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1150 0 0 {name=M34 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1120 0 1 {name=l225 lab=NG}
C {lab_pin.sym} 230 1150 0 0 {name=l226 lab=ENB}
C {lab_pin.sym} 270 1180 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 270 1150 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1150 0 0 {name=M35 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=l229 lab=NB2}
C {lab_pin.sym} 480 1150 0 0 {name=l230 lab=ENB}
C {lab_pin.sym} 520 1180 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 520 1150 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 1150 0 0 {name=M36 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1120 0 1 {name=l233 lab=VCN}
C {lab_pin.sym} 730 1150 0 0 {name=l234 lab=ENB}
C {lab_pin.sym} 770 1180 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 770 1150 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1150 0 0 {name=M37 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l237 lab=BOOST}
C {lab_pin.sym} 980 1150 0 0 {name=l238 lab=ENB}
C {lab_pin.sym} 1020 1180 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1020 1150 0 1 {name=l240 lab=VSS}
T {pull-downs, sink, NMOS loop, cascodes and adaptive tail off} 290 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 900 0 0 {name=M38 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l241 lab=INP}
C {lab_pin.sym} 1280 900 0 0 {name=l242 lab=EN}
C {lab_pin.sym} 1320 930 0 1 {name=l243 lab=OUT}
C {lab_pin.sym} 1320 900 0 1 {name=l244 lab=VDD}
T {parks OUT at VREF while disabled} 1340 840 0 0 0.2 0.2 {}
