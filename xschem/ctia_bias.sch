v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctia_bias.sch    constant-gm bias with start-up and enable} -800 -700 0 0 0.5 0.5 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=EN}
C {opin.sym} -800 -510 0 0 {name=p4 lab=IBAMP}
C {opin.sym} -800 -480 0 0 {name=p5 lab=IBBUF}
C {opin.sym} -800 -450 0 0 {name=p6 lab=IBLIM}
T {beta multiplier core} -440 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 -300 0 0 {name=M1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -330 0 1 {name=l1 lab=NG}
C {lab_pin.sym} -360 -300 0 0 {name=l2 lab=NG}
C {lab_pin.sym} -320 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -320 -300 0 1 {name=l4 lab=VSS}
T {unit diode, 150 nA} -280 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 -50 0 0 {name=M2 L=2 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -80 0 1 {name=l5 lab=PG}
C {lab_pin.sym} -360 -50 0 0 {name=l6 lab=NG}
C {lab_pin.sym} -320 -20 0 1 {name=l7 lab=SR}
C {lab_pin.sym} -320 -50 0 1 {name=l8 lab=VSS}
T {K = 8, weak inversion} -280 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 200 0 0 {name=M3 L=4 W=3 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 230 0 1 {name=l9 lab=PG}
C {lab_pin.sym} -360 200 0 0 {name=l10 lab=PG}
C {lab_pin.sym} -320 170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -320 200 0 1 {name=l12 lab=VDD}
T {3 units of 50 nA} -280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 450 0 0 {name=M4 L=4 W=3 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 480 0 1 {name=l13 lab=NG}
C {lab_pin.sym} -360 450 0 0 {name=l14 lab=PG}
C {lab_pin.sym} -320 420 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -320 450 0 1 {name=l16 lab=VDD}
T {matches M3} -280 400 0 0 0.2 0.2 {}
C {devices/capa.sym} -340 700 0 0 {name=Cw1 value=3f lvs_ignore=open}
C {lab_pin.sym} -340 670 0 0 {name=l17 lab=PG}
C {lab_pin.sym} -340 730 0 0 {name=l18 lab=VSS}
T {wire load} -280 650 0 0 0.2 0.2 {}
C {devices/capa.sym} -340 950 0 0 {name=Cw2 value=3f lvs_ignore=open}
C {lab_pin.sym} -340 920 0 0 {name=l19 lab=NG}
C {lab_pin.sym} -340 980 0 0 {name=l20 lab=VSS}
T {wire load} -280 900 0 0 0.2 0.2 {}
T {core resistor} 60 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 160 -300 0 0 {name=R1 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -330 0 0 {name=l21 lab=SR}
C {lab_pin.sym} 160 -270 0 0 {name=l22 lab=R1}
C {lab_pin.sym} 140 -300 0 0 {name=l23 lab=VSS}
T {4 x 130 um, 520 kohm sets 150 nA} 220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 -50 0 0 {name=R2 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -80 0 0 {name=l24 lab=R1}
C {lab_pin.sym} 160 -20 0 0 {name=l25 lab=R2}
C {lab_pin.sym} 140 -50 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=R3 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 170 0 0 {name=l27 lab=R2}
C {lab_pin.sym} 160 230 0 0 {name=l28 lab=R3}
C {lab_pin.sym} 140 200 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 450 0 0 {name=R4 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 420 0 0 {name=l30 lab=R3}
C {lab_pin.sym} 160 480 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 140 450 0 0 {name=l32 lab=VSS}
T {output mirrors} 560 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=MA L=4 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -270 0 1 {name=l33 lab=IBAMP}
C {lab_pin.sym} 640 -300 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 680 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 680 -300 0 1 {name=l36 lab=VDD}
T {4 units, 200 nA} 720 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -50 0 0 {name=MB L=4 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -20 0 1 {name=l37 lab=IBBUF}
C {lab_pin.sym} 640 -50 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 680 -80 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 680 -50 0 1 {name=l40 lab=VDD}
T {4 units, 200 nA} 720 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=ML L=4 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l41 lab=IBLIM}
C {lab_pin.sym} 640 200 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 680 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 200 0 1 {name=l44 lab=VDD}
T {2 units, 100 nA} 720 150 0 0 0.2 0.2 {}
T {start-up} 1060 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -300 0 0 {name=MPRE L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 1 {name=l45 lab=SX}
C {lab_pin.sym} 1140 -300 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1180 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 -300 0 1 {name=l48 lab=VDD}
T {arms SX while EN is low} 1220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -50 0 0 {name=CS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -80 0 0 {name=l49 lab=SX}
C {lab_pin.sym} 1160 -20 0 0 {name=l50 lab=VDD}
T {100 fF, lifts SX with the VDD ramp} 1220 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=MD L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l51 lab=SX}
C {lab_pin.sym} 1140 200 0 0 {name=l52 lab=NG}
C {lab_pin.sym} 1180 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1180 200 0 1 {name=l54 lab=VSS}
T {copy of M1, disarms SX once running} 1220 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 450 0 0 {name=MS L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 420 0 1 {name=l55 lab=PG}
C {lab_pin.sym} 1140 450 0 0 {name=l56 lab=SX}
C {lab_pin.sym} 1180 480 0 1 {name=l57 lab=SM}
C {lab_pin.sym} 1180 450 0 1 {name=l58 lab=VSS}
T {kick from PG into NG} 1220 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 700 0 0 {name=MSE L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 670 0 1 {name=l59 lab=SM}
C {lab_pin.sym} 1140 700 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 1180 730 0 1 {name=l61 lab=NG}
C {lab_pin.sym} 1180 700 0 1 {name=l62 lab=VSS}
T {open while disabled} 1220 650 0 0 0.2 0.2 {}
T {enable} 1560 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -270 0 1 {name=l63 lab=ENB}
C {lab_pin.sym} 1640 -300 0 0 {name=l64 lab=EN}
C {lab_pin.sym} 1680 -330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1680 -300 0 1 {name=l66 lab=VDD}
T {local inverter} 1720 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -50 0 0 {name=MIN L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -80 0 1 {name=l67 lab=ENB}
C {lab_pin.sym} 1640 -50 0 0 {name=l68 lab=EN}
C {lab_pin.sym} 1680 -20 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1680 -50 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=MOFFP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l71 lab=PG}
C {lab_pin.sym} 1640 200 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 1680 170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1680 200 0 1 {name=l74 lab=VDD}
T {PG to VDD when disabled} 1720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 450 0 0 {name=MOFFN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 420 0 1 {name=l75 lab=NG}
C {lab_pin.sym} 1640 450 0 0 {name=l76 lab=ENB}
C {lab_pin.sym} 1680 480 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1680 450 0 1 {name=l78 lab=VSS}
T {NG to VSS when disabled} 1720 400 0 0 0.2 0.2 {}
