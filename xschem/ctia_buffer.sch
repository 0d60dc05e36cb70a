v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctia_buffer.sch    class-AB flipped voltage follower} -800 -700 0 0 0.5 0.5 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=IN}
C {opin.sym} -800 -510 0 0 {name=p4 lab=OUT}
C {ipin.sym} -800 -480 0 0 {name=p5 lab=IBBUF}
C {ipin.sym} -800 -450 0 0 {name=p6 lab=EN}
T {reference} -440 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 -300 0 0 {name=MREF L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -330 0 1 {name=l1 lab=IBBUF}
C {lab_pin.sym} -360 -300 0 0 {name=l2 lab=IBBUF}
C {lab_pin.sym} -320 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -320 -300 0 1 {name=l4 lab=VSS}
T {IBBUF diode, two 100 nA units} -280 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 -50 0 0 {name=MBOT L=2 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -80 0 1 {name=l5 lab=GN}
C {lab_pin.sym} -360 -50 0 0 {name=l6 lab=IBBUF}
C {lab_pin.sym} -320 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -320 -50 0 1 {name=l8 lab=VSS}
T {600 nA, M1 plus MCN} -280 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 200 0 0 {name=MFEED L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 170 0 1 {name=l9 lab=VPB}
C {lab_pin.sym} -360 200 0 0 {name=l10 lab=IBBUF}
C {lab_pin.sym} -320 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -320 200 0 1 {name=l12 lab=VSS}
T {100 nA} -280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 450 0 0 {name=MPD L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 480 0 1 {name=l13 lab=VPB}
C {lab_pin.sym} -360 450 0 0 {name=l14 lab=VPB}
C {lab_pin.sym} -320 420 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -320 450 0 1 {name=l16 lab=VDD}
T {PMOS reference} -280 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 700 0 0 {name=MTOP L=2 W=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 730 0 1 {name=l17 lab=GP}
C {lab_pin.sym} -360 700 0 0 {name=l18 lab=VPB}
C {lab_pin.sym} -320 670 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -320 700 0 1 {name=l20 lab=VDD}
T {300 nA into GP} -280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 950 0 0 {name=MREP L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 980 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} -360 950 0 0 {name=l22 lab=VPB}
C {lab_pin.sym} -320 920 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -320 950 0 1 {name=l24 lab=VDD}
T {100 nA into the replica} -280 900 0 0 0.2 0.2 {}
T {class-AB replica} 60 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -300 0 0 {name=MCR L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 140 -300 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 180 -270 0 1 {name=l27 lab=NR}
C {lab_pin.sym} 180 -300 0 1 {name=l28 lab=VSS}
T {one finger of MCN} 220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -50 0 0 {name=MNR L=0.25 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -80 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 140 -50 0 0 {name=l30 lab=NR}
C {lab_pin.sym} 180 -20 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 180 -50 0 1 {name=l32 lab=VSS}
T {half of MN, sets 200 nA in MN} 220 -100 0 0 0.2 0.2 {}
T {follower} 560 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 0 {name=M1 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -270 0 1 {name=l33 lab=GN}
C {lab_pin.sym} 640 -300 0 0 {name=l34 lab=IN}
C {lab_pin.sym} 680 -330 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 680 -300 0 1 {name=l36 lab=OUT}
T {own well on OUT, 20 um2 of gate keeps VINT light} 720 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -50 0 0 {name=MCN L=1 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -80 0 1 {name=l37 lab=GP}
C {lab_pin.sym} 640 -50 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 680 -20 0 1 {name=l39 lab=GN}
C {lab_pin.sym} 680 -50 0 1 {name=l40 lab=VSS}
T {300 nA, low impedance at GN} 720 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 200 0 0 {name=MN L=0.25 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 640 200 0 0 {name=l42 lab=GN}
C {lab_pin.sym} 680 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 680 200 0 1 {name=l44 lab=VSS}
T {sink, short for a light GN} 720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 450 0 0 {name=MP L=0.25 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 480 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 640 450 0 0 {name=l46 lab=GP}
C {lab_pin.sym} 680 420 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 680 450 0 1 {name=l48 lab=VDD}
T {source, regular Vt keeps MTOP saturated at ff_hot} 720 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 700 0 0 {name=Cw1 value=3f lvs_ignore=open}
C {lab_pin.sym} 660 670 0 0 {name=l49 lab=GN}
C {lab_pin.sym} 660 730 0 0 {name=l50 lab=VSS}
T {wire load} 720 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 950 0 0 {name=Cw2 value=3f lvs_ignore=open}
C {lab_pin.sym} 660 920 0 0 {name=l51 lab=GP}
C {lab_pin.sym} 660 980 0 0 {name=l52 lab=VSS}
T {wire load} 720 900 0 0 0.2 0.2 {}
T {compensation} 1060 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -300 0 0 {name=RZ1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -330 0 0 {name=l53 lab=GP}
C {lab_pin.sym} 1160 -270 0 0 {name=l54 lab=Z1}
C {lab_pin.sym} 1140 -300 0 0 {name=l55 lab=VSS}
T {6 x 120 um, 0.67 Mohm zero} 1220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -50 0 0 {name=RZ2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -80 0 0 {name=l56 lab=Z1}
C {lab_pin.sym} 1160 -20 0 0 {name=l57 lab=Z2}
C {lab_pin.sym} 1140 -50 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 200 0 0 {name=RZ3 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 170 0 0 {name=l59 lab=Z2}
C {lab_pin.sym} 1160 230 0 0 {name=l60 lab=Z3}
C {lab_pin.sym} 1140 200 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 450 0 0 {name=RZ4 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 420 0 0 {name=l62 lab=Z3}
C {lab_pin.sym} 1160 480 0 0 {name=l63 lab=Z4}
C {lab_pin.sym} 1140 450 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 700 0 0 {name=RZ5 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 670 0 0 {name=l65 lab=Z4}
C {lab_pin.sym} 1160 730 0 0 {name=l66 lab=Z5}
C {lab_pin.sym} 1140 700 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 950 0 0 {name=RZ6 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 920 0 0 {name=l68 lab=Z5}
C {lab_pin.sym} 1160 980 0 0 {name=l69 lab=GZ}
C {lab_pin.sym} 1140 950 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1200 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l71 lab=GZ}
C {lab_pin.sym} 1160 1230 0 0 {name=l72 lab=VDD}
T {0.21 pF, dominant pole at GP; 0.38 pF slowed the reset settling} 1220 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1450 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 1420 0 0 {name=l73 lab=CFX}
C {lab_pin.sym} 1160 1480 0 0 {name=l74 lab=OUT}
T {0.21 pF, splits the sink loop's poles on a fast ramp} 1220 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 1700 0 0 {name=RF1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 1670 0 0 {name=lf0a lab=GN}
C {lab_pin.sym} 1160 1730 0 0 {name=lf0b lab=F1}
C {lab_pin.sym} 1140 1700 0 0 {name=lf0c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 1950 0 0 {name=RF2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 1920 0 0 {name=lf1a lab=F1}
C {lab_pin.sym} 1160 1980 0 0 {name=lf1b lab=F2}
C {lab_pin.sym} 1140 1950 0 0 {name=lf1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 2200 0 0 {name=RF3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 2170 0 0 {name=lf2a lab=F2}
C {lab_pin.sym} 1160 2230 0 0 {name=lf2b lab=CFX}
C {lab_pin.sym} 1140 2200 0 0 {name=lf2c lab=VSS}
T {3 x 20 um, 56 kohm, Miller zero for 60 deg on the ramp} 1220 1650 0 0 0.2 0.2 {}
T {power-down} 1560 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=MEP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 1 {name=lMEPd lab=VDD}
C {lab_pin.sym} 1640 -300 0 0 {name=lMEPg lab=EN}
C {lab_pin.sym} 1680 -270 0 1 {name=lMEPs lab=ENB}
C {lab_pin.sym} 1680 -300 0 1 {name=lMEPb lab=VDD}
T {EN inverter} 1720 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -50 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -80 0 1 {name=lMENd lab=ENB}
C {lab_pin.sym} 1640 -50 0 0 {name=lMENg lab=EN}
C {lab_pin.sym} 1680 -20 0 1 {name=lMENs lab=VSS}
C {lab_pin.sym} 1680 -50 0 1 {name=lMENb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 200 0 0 {name=MOGN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 1 {name=lMOGNd lab=GN}
C {lab_pin.sym} 1640 200 0 0 {name=lMOGNg lab=ENB}
C {lab_pin.sym} 1680 230 0 1 {name=lMOGNs lab=VSS}
C {lab_pin.sym} 1680 200 0 1 {name=lMOGNb lab=VSS}
T {sink off} 1720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 450 0 0 {name=MOGP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 420 0 1 {name=lMOGPd lab=VDD}
C {lab_pin.sym} 1640 450 0 0 {name=lMOGPg lab=EN}
C {lab_pin.sym} 1680 480 0 1 {name=lMOGPs lab=GP}
C {lab_pin.sym} 1680 450 0 1 {name=lMOGPb lab=VDD}
T {source off} 1720 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 700 0 0 {name=MOBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 1 {name=lMOBNd lab=VBN}
C {lab_pin.sym} 1640 700 0 0 {name=lMOBNg lab=ENB}
C {lab_pin.sym} 1680 730 0 1 {name=lMOBNs lab=VSS}
C {lab_pin.sym} 1680 700 0 1 {name=lMOBNb lab=VSS}
T {class-AB replica off} 1720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 950 0 0 {name=MOPB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 920 0 1 {name=lMOPBd lab=VDD}
C {lab_pin.sym} 1640 950 0 0 {name=lMOPBg lab=EN}
C {lab_pin.sym} 1680 980 0 1 {name=lMOPBs lab=VPB}
C {lab_pin.sym} 1680 950 0 1 {name=lMOPBb lab=VDD}
T {PMOS mirrors off} 1720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1200 0 0 {name=MOIB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 1 {name=lMOIBd lab=IBBUF}
C {lab_pin.sym} 1640 1200 0 0 {name=lMOIBg lab=ENB}
C {lab_pin.sym} 1680 1230 0 1 {name=lMOIBs lab=VSS}
C {lab_pin.sym} 1680 1200 0 1 {name=lMOIBb lab=VSS}
T {NMOS mirrors off} 1720 1150 0 0 0.2 0.2 {}
