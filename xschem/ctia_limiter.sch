v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ctia_limiter.sch     drain-extended limiter with replica gate servo
================================================================} -1300 -1450 0 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -1250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -1220 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1300 -1190 0 0 {name=p3 lab=VHV}
C {ipin.sym} -1300 -1160 0 0 {name=p4 lab=EN}
C {ipin.sym} -1300 -1130 0 0 {name=p5 lab=RST}
C {ipin.sym} -1300 -1100 0 0 {name=p6 lab=VREF}
C {iopin.sym} -1300 -1070 0 0 {name=p7 lab=DET}
C {iopin.sym} -1300 -1040 0 0 {name=p8 lab=IN}
C {iopin.sym} -1300 -1010 0 0 {name=p9 lab=IBLIM}
T {limiter and gate hold} -800 -1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 -1000 0 0 {name=MLIM L=0.5 W=5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 -1030 0 1 {name=l1 lab=DET}
C {lab_pin.sym} -820 -1000 0 0 {name=l2 lab=VGL}
C {lab_pin.sym} -780 -970 0 1 {name=l3 lab=IN}
C {lab_pin.sym} -780 -1000 0 1 {name=l4 lab=VSS}
T {W/L 10, 26 uA or more at IN = VREF, 1 pA at 85 C} -760 -960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -1000 0 0 {name=CH model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -1030 0 0 {name=l5 lab=VGLC}
C {lab_pin.sym} -400 -970 0 0 {name=l6 lab=VSS}
T {0.46 pF, dominant servo pole} -360 -960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -400 -1200 0 0 {name=RZ W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -1230 0 0 {name=l440 lab=VGL}
C {lab_pin.sym} -400 -1170 0 0 {name=l441 lab=VGLC}
C {lab_pin.sym} -420 -1200 0 0 {name=l442 lab=VSS}
T {70 kohm: a zero near the replica's source pole, for the servo's margin in reset; the clamp still moves VGL at once} -360 -1160 0 0 0.15 0.15 {}
C {devices/capa.sym} -150 -1000 0 0 {name=CW1 value=5f lvs_ignore=open}
C {lab_pin.sym} -150 -1030 0 0 {name=l7 lab=VGL}
C {lab_pin.sym} -150 -970 0 0 {name=l8 lab=VSS}
C {devices/capa.sym} 100 -1000 0 0 {name=CW2 value=3f lvs_ignore=open}
C {lab_pin.sym} 100 -1030 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 100 -970 0 0 {name=l10 lab=VSS}
C {devices/capa.sym} 350 -1000 0 0 {name=CW3 value=3f lvs_ignore=open}
C {lab_pin.sym} 350 -1030 0 0 {name=l11 lab=DET}
C {lab_pin.sym} 350 -970 0 0 {name=l12 lab=VSS}
T {bias input, 10 nA per finger} -800 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -600 0 0 {name=MNB L=2 W=10 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l13 lab=IBLIM}
C {lab_pin.sym} -820 -600 0 0 {name=l14 lab=IBLIM}
C {lab_pin.sym} -780 -570 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -780 -600 0 1 {name=l16 lab=VSS}
T {100 nA diode} -760 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -550 -600 0 0 {name=MNBOFF L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 -630 0 1 {name=l17 lab=IBLIM}
C {lab_pin.sym} -570 -600 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} -530 -570 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -530 -600 0 1 {name=l20 lab=VSS}
T {mirrors off with EN low} -510 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -600 0 0 {name=MNS L=2 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l21 lab=REPS}
C {lab_pin.sym} -320 -600 0 0 {name=l22 lab=IBLIM}
C {lab_pin.sym} -280 -570 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -280 -600 0 1 {name=l24 lab=VSS}
T {I_S 20 nA} -260 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MNC L=2 W=3 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l29 lab=TC}
C {lab_pin.sym} 180 -600 0 0 {name=l30 lab=IBLIM}
C {lab_pin.sym} 220 -570 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -600 0 1 {name=l32 lab=VSS}
T {clamp tail 30 nA} 240 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -600 0 0 {name=MNH L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -630 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 430 -600 0 0 {name=l34 lab=IBLIM}
C {lab_pin.sym} 470 -570 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 470 -600 0 1 {name=l36 lab=VSS}
T {VHV reference 10 nA} 490 -560 0 0 0.15 0.15 {}
T {pull-up reset boost, about 1.5 uA} -800 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -200 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -820 -200 0 0 {name=l38 lab=RST}
C {lab_pin.sym} -780 -170 0 1 {name=l39 lab=RSTB}
C {lab_pin.sym} -780 -200 0 1 {name=l40 lab=VDD}
T {RST inverter} -760 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 50 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 20 0 1 {name=l41 lab=RSTB}
C {lab_pin.sym} -820 50 0 0 {name=l42 lab=RST}
C {lab_pin.sym} -780 80 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -780 50 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -550 -200 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -570 -200 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} -530 -170 0 1 {name=l47 lab=BP}
C {lab_pin.sym} -530 -200 0 1 {name=l48 lab=VDD}
T {only with EN high} -510 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -550 50 0 0 {name=MBP2 L=5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 20 0 1 {name=l49 lab=BP}
C {lab_pin.sym} -570 50 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} -530 80 0 1 {name=l51 lab=NBB}
C {lab_pin.sym} -530 50 0 1 {name=l52 lab=VDD}
T {full Vsg, 0.8 to 3 uA, lifts VGL from VSS within a 2 us reset} -510 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MNBB L=1 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l53 lab=NBB}
C {lab_pin.sym} -320 -200 0 0 {name=l54 lab=NBB}
C {lab_pin.sym} -280 -170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l56 lab=VSS}
T {boost diode, 8 units} -260 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l57 lab=NBB}
C {lab_pin.sym} -320 50 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} -280 80 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -280 50 0 1 {name=l60 lab=VSS}
T {boost off with RST low} -260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNHB L=1 W=5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l65 lab=X1}
C {lab_pin.sym} 180 -200 0 0 {name=l66 lab=NBB}
C {lab_pin.sym} 220 -170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l68 lab=VSS}
T {5 units, 0.5 to 1.8 uA pull-up} 240 -160 0 0 0.15 0.15 {}
T {replica servo} -800 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 350 0 0 {name=MREP L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 320 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -820 350 0 0 {name=l70 lab=VGL}
C {lab_pin.sym} -780 380 0 1 {name=l71 lab=REPS}
C {lab_pin.sym} -780 350 0 1 {name=l72 lab=VSS}
T {W/L 0.05 at 20 nA, long L holds margin at ss 85 C} -760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -550 350 0 0 {name=MDS L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -530 320 0 1 {name=l73 lab=VGL}
C {lab_pin.sym} -570 350 0 0 {name=l74 lab=VGL}
C {lab_pin.sym} -530 380 0 1 {name=l75 lab=D1}
C {lab_pin.sym} -530 350 0 1 {name=l76 lab=VSS}
T {keeps D1 below 1.8 V} -510 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 350 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l77 lab=D1}
C {lab_pin.sym} -320 350 0 0 {name=l78 lab=REPS}
C {lab_pin.sym} -280 380 0 1 {name=l79 lab=TS}
C {lab_pin.sym} -280 350 0 1 {name=l80 lab=VSS}
T {error pair} -260 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 350 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 320 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -70 350 0 0 {name=l82 lab=VREF}
C {lab_pin.sym} -30 380 0 1 {name=l83 lab=TS}
C {lab_pin.sym} -30 350 0 1 {name=l84 lab=VSS}
C {devices/capa.sym} 200 350 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 320 0 0 {name=l85 lab=REPS}
C {lab_pin.sym} 200 380 0 0 {name=l86 lab=VSS}
T {clamp input, VREF + 0.15 V} -800 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 650 0 0 {name=MDC L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 620 0 1 {name=l87 lab=VGL}
C {lab_pin.sym} -820 650 0 0 {name=l88 lab=VGL}
C {lab_pin.sym} -780 680 0 1 {name=l89 lab=D3}
C {lab_pin.sym} -780 650 0 1 {name=l90 lab=VSS}
T {keeps D3 below 1.8 V} -760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -550 650 0 0 {name=MA L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 620 0 1 {name=l91 lab=D3}
C {lab_pin.sym} -570 650 0 0 {name=l92 lab=IN}
C {lab_pin.sym} -530 680 0 1 {name=l93 lab=TC}
C {lab_pin.sym} -530 650 0 1 {name=l94 lab=VSS}
T {W ratio 48 sets the offset} -510 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 650 0 0 {name=MB L=2 W=24 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 620 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} -320 650 0 0 {name=l96 lab=VREF}
C {lab_pin.sym} -280 680 0 1 {name=l97 lab=TC}
C {lab_pin.sym} -280 650 0 1 {name=l98 lab=VSS}
T {quench trip} -800 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 950 0 0 {name=MTA L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 920 0 1 {name=l443 lab=TA}
C {lab_pin.sym} -820 950 0 0 {name=l444 lab=IN}
C {lab_pin.sym} -780 980 0 1 {name=l445 lab=TC}
C {lab_pin.sym} -780 950 0 1 {name=l446 lab=VSS}
T {as MA, shares the clamp tail} -760 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 950 0 0 {name=MTP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -530 920 0 1 {name=l447 lab=VDD}
C {lab_pin.sym} -570 950 0 0 {name=l448 lab=TA}
C {lab_pin.sym} -530 980 0 1 {name=l449 lab=TA}
C {lab_pin.sym} -530 950 0 1 {name=l450 lab=VDD}
T {lvt, keeps MTA in saturation at ss_cold} -510 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 950 0 0 {name=MTP2 L=1 W=1.68 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 920 0 1 {name=l451 lab=VDD}
C {lab_pin.sym} -320 950 0 0 {name=l452 lab=TA}
C {lab_pin.sym} -280 980 0 1 {name=l453 lab=TRIP}
C {lab_pin.sym} -280 950 0 1 {name=l454 lab=VDD}
T {4x, trips with MA near VREF + 0.15 V} -260 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 950 0 0 {name=MTZ L=2 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 920 0 1 {name=l455 lab=TRIP}
C {lab_pin.sym} -70 950 0 0 {name=l456 lab=IBLIM}
C {lab_pin.sym} -30 980 0 1 {name=l457 lab=VSS}
C {lab_pin.sym} -30 950 0 1 {name=l458 lab=VSS}
T {40 nA, holds TRIP low} -10 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 1200 0 0 {name=MTQ L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 1170 0 1 {name=l459 lab=TQ}
C {lab_pin.sym} -820 1200 0 0 {name=l460 lab=TRIP}
C {lab_pin.sym} -780 1230 0 1 {name=l461 lab=VSS}
C {lab_pin.sym} -780 1200 0 1 {name=l462 lab=VSS}
T {pulls VGL to VSS; the reset boost then needs about 1 us to lift it, which holds the detector off while a quench ends} -760 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -550 1200 0 0 {name=MTQC L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -530 1170 0 1 {name=l463 lab=VGL}
C {lab_pin.sym} -570 1200 0 0 {name=l464 lab=VDD}
C {lab_pin.sym} -530 1230 0 1 {name=l465 lab=TQ}
C {lab_pin.sym} -530 1200 0 1 {name=l466 lab=VSS}
T {keeps TQ below 1.8 V} -510 1240 0 0 0.15 0.15 {}
T {VHV pull-up} 800 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -600 0 0 {name=MPD L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l99 lab=VHV}
C {lab_pin.sym} 780 -600 0 0 {name=l100 lab=PG}
C {lab_pin.sym} 820 -570 0 1 {name=l101 lab=PG}
C {lab_pin.sym} 820 -600 0 1 {name=l102 lab=VHV}
T {L 8 bin, low ff impact ionization} 840 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 -600 0 0 {name=MPU L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 -630 0 1 {name=l103 lab=VHV}
C {lab_pin.sym} 1030 -600 0 0 {name=l104 lab=PG}
C {lab_pin.sym} 1070 -570 0 1 {name=l105 lab=PU}
C {lab_pin.sym} 1070 -600 0 1 {name=l106 lab=VHV}
T {12 nA static, 1 uA in reset} 1090 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -600 0 0 {name=MPUC1 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l107 lab=PU}
C {lab_pin.sym} 1280 -600 0 0 {name=l108 lab=S4}
C {lab_pin.sym} 1320 -570 0 1 {name=l109 lab=PU2}
C {lab_pin.sym} 1320 -600 0 1 {name=l110 lab=PU}
T {drop to VGL split in three} 1340 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 -600 0 0 {name=MPUC2 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1570 -630 0 1 {name=l111 lab=PU2}
C {lab_pin.sym} 1530 -600 0 0 {name=l112 lab=S6}
C {lab_pin.sym} 1570 -570 0 1 {name=l113 lab=VGL}
C {lab_pin.sym} 1570 -600 0 1 {name=l114 lab=PU2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -350 0 0 {name=MNC2 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -380 0 1 {name=l115 lab=PG}
C {lab_pin.sym} 780 -350 0 0 {name=l116 lab=GC}
C {lab_pin.sym} 820 -320 0 1 {name=l117 lab=X2}
C {lab_pin.sym} 820 -350 0 1 {name=l118 lab=VSS}
T {holds MNC1 below 4 V} 840 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -350 0 0 {name=MST L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 -380 0 1 {name=l119 lab=PG}
C {lab_pin.sym} 1030 -350 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1070 -320 0 1 {name=l121 lab=X2}
C {lab_pin.sym} 1070 -350 0 1 {name=l122 lab=VSS}
T {start-up and low VHV path} 1090 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=MNC1 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l123 lab=X2}
C {lab_pin.sym} 780 -100 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l125 lab=X1}
C {lab_pin.sym} 820 -100 0 1 {name=l126 lab=VSS}
T {servo tail, a copy of the pull-up} 1800 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MPT L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l25 lab=VHV}
C {lab_pin.sym} 1780 -600 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 1820 -570 0 1 {name=l27 lab=PTA}
C {lab_pin.sym} 1820 -600 0 1 {name=l28 lab=VHV}
T {two as MPU in series, half its current, tracks its release} 1840 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -850 0 0 {name=MPT2 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -880 0 1 {name=l199 lab=PTA}
C {lab_pin.sym} 1780 -850 0 0 {name=l200 lab=PG}
C {lab_pin.sym} 1820 -820 0 1 {name=l201 lab=PT}
C {lab_pin.sym} 1820 -850 0 1 {name=l202 lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2050 -600 0 0 {name=MPTC1 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2070 -630 0 1 {name=l61 lab=PT}
C {lab_pin.sym} 2030 -600 0 0 {name=l62 lab=S4}
C {lab_pin.sym} 2070 -570 0 1 {name=l63 lab=PT2}
C {lab_pin.sym} 2070 -600 0 1 {name=l64 lab=PT}
T {cascodes as MPUC1, MPUC2} 2090 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -600 0 0 {name=MPTC2 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l187 lab=PT2}
C {lab_pin.sym} 2280 -600 0 0 {name=l188 lab=S6}
C {lab_pin.sym} 2320 -570 0 1 {name=l189 lab=TN}
C {lab_pin.sym} 2320 -600 0 1 {name=l190 lab=PT2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -350 0 0 {name=MTD L=0.5 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l191 lab=TN}
C {lab_pin.sym} 1780 -350 0 0 {name=l192 lab=TN}
C {lab_pin.sym} 1820 -320 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1820 -350 0 1 {name=l194 lab=VSS}
T {small units keep TN fast} 1840 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -350 0 0 {name=MTT L=0.5 W=2.2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -380 0 1 {name=l195 lab=TS}
C {lab_pin.sym} 2030 -350 0 0 {name=l196 lab=TN}
C {lab_pin.sym} 2070 -320 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 2070 -350 0 1 {name=l198 lab=VSS}
T {four units, tail twice the pull-up, pair balanced at any current} 2090 -310 0 0 0.15 0.15 {}
T {VHV divider, 1 to 10 nA at 9 V} 800 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 250 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l127 lab=VHV}
C {lab_pin.sym} 780 250 0 0 {name=l128 lab=S1}
C {lab_pin.sym} 820 280 0 1 {name=l129 lab=S1}
C {lab_pin.sym} 820 250 0 1 {name=l130 lab=VHV}
T {own well, about 1 V each} 840 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 250 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 220 0 1 {name=l131 lab=S1}
C {lab_pin.sym} 1030 250 0 0 {name=l132 lab=S2}
C {lab_pin.sym} 1070 280 0 1 {name=l133 lab=S2}
C {lab_pin.sym} 1070 250 0 1 {name=l134 lab=S1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 250 0 0 {name=MS3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l135 lab=S2}
C {lab_pin.sym} 1280 250 0 0 {name=l136 lab=GC}
C {lab_pin.sym} 1320 280 0 1 {name=l137 lab=GC}
C {lab_pin.sym} 1320 250 0 1 {name=l138 lab=S2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 250 0 0 {name=MS4 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1570 220 0 1 {name=l139 lab=GC}
C {lab_pin.sym} 1530 250 0 0 {name=l140 lab=S4}
C {lab_pin.sym} 1570 280 0 1 {name=l141 lab=S4}
C {lab_pin.sym} 1570 250 0 1 {name=l142 lab=GC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 250 0 0 {name=MS5 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l143 lab=S4}
C {lab_pin.sym} 1780 250 0 0 {name=l144 lab=S5}
C {lab_pin.sym} 1820 280 0 1 {name=l145 lab=S5}
C {lab_pin.sym} 1820 250 0 1 {name=l146 lab=S4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=MS6 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l147 lab=S5}
C {lab_pin.sym} 780 500 0 0 {name=l148 lab=S6}
C {lab_pin.sym} 820 530 0 1 {name=l149 lab=S6}
C {lab_pin.sym} 820 500 0 1 {name=l150 lab=S5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 500 0 0 {name=MS7 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 470 0 1 {name=l151 lab=S6}
C {lab_pin.sym} 1030 500 0 0 {name=l152 lab=S7}
C {lab_pin.sym} 1070 530 0 1 {name=l153 lab=S7}
C {lab_pin.sym} 1070 500 0 1 {name=l154 lab=S6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 500 0 0 {name=MS8 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l155 lab=S7}
C {lab_pin.sym} 1280 500 0 0 {name=l156 lab=S8}
C {lab_pin.sym} 1320 530 0 1 {name=l157 lab=S8}
C {lab_pin.sym} 1320 500 0 1 {name=l158 lab=S7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 500 0 0 {name=MS9 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1570 470 0 1 {name=l159 lab=S8}
C {lab_pin.sym} 1530 500 0 0 {name=l160 lab=GOFF}
C {lab_pin.sym} 1570 530 0 1 {name=l161 lab=GOFF}
C {lab_pin.sym} 1570 500 0 1 {name=l162 lab=S8}
T {off state} 800 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MOD L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l163 lab=GOFF}
C {lab_pin.sym} 780 800 0 0 {name=l164 lab=GOFF}
C {lab_pin.sym} 820 830 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l166 lab=VSS}
T {divider current} 840 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 800 0 0 {name=MOFF L=0.5 W=4.2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 770 0 1 {name=l167 lab=VGL}
C {lab_pin.sym} 1030 800 0 0 {name=l168 lab=GOFF}
C {lab_pin.sym} 1070 830 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1070 800 0 1 {name=l170 lab=VSS}
T {10x, holds VGL without VDD} 1090 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l171 lab=GOFF}
C {lab_pin.sym} 1280 800 0 0 {name=l172 lab=EN}
C {lab_pin.sym} 1320 830 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1050 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 780 1050 0 0 {name=l176 lab=EN}
C {lab_pin.sym} 820 1080 0 1 {name=l177 lab=ENB}
C {lab_pin.sym} 820 1050 0 1 {name=l178 lab=VDD}
T {EN inverter} 840 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1050 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 1020 0 1 {name=l179 lab=ENB}
C {lab_pin.sym} 1030 1050 0 0 {name=l180 lab=EN}
C {lab_pin.sym} 1070 1080 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1070 1050 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1050 0 0 {name=MOFF2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1020 0 1 {name=l183 lab=VGL}
C {lab_pin.sym} 1280 1050 0 0 {name=l184 lab=ENB}
C {lab_pin.sym} 1320 1080 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1320 1050 0 1 {name=l186 lab=VSS}
T {fast off with VDD up} 1340 1090 0 0 0.15 0.15 {}
