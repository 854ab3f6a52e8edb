v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-mode bandgap core} 0 -860 0 0 0.5 0.5 {}
T {every npn unit and every resistor unit is its own instance, so each draws its own mismatch} 0 -820 0 0 0.25 0.25 {}
T {mirror: 280 um2 each at about 0.55 V overdrive,
about 0.13% current sigma each; M3 feeds R4} 380 -690 0 0 0.2 0.2 {}
T {cascodes keep VIN off the collectors;
wide for 0.25 V overdrive, body on source} 380 -500 0 0 0.2 0.2 {}
T {Q1: 36 units, Q2: 288 units (1:8). selft=0 on every unit:
self-heating at 60 nA a unit moves VREF by 10 uV, but adds
a third to the run time and stalled a cold operating point} 0 -190 0 0 0.2 0.2 {}
T {rppd units, w 2 um, l 13 um (1.7 kohm);
R5 16 units, R6a and R6b 132 units each
(R6/R5 = 8.25 for zero TC), R4 76 units} 560 -190 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -760 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 40 -730 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -700 0 0 {name=p3 lab=gate}
C {devices/ipin.sym} 40 -670 0 0 {name=p4 lab=vcasp}
C {devices/opin.sym} 40 -640 0 0 {name=p5 lab=na}
C {devices/opin.sym} 40 -610 0 0 {name=p6 lab=nb}
C {devices/opin.sym} 40 -580 0 0 {name=p7 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -640 0 0 {name=M1 l=14u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -670 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 220 -640 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 260 -610 0 0 {name=l3 lab=d1}
C {devices/lab_pin.sym} 260 -640 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -460 0 0 {name=M4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -490 0 0 {name=l5 lab=d1}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l6 lab=vcasp}
C {devices/lab_pin.sym} 260 -430 0 0 {name=l7 lab=na}
C {devices/lab_pin.sym} 260 -460 0 0 {name=l8 lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -560 0 0 {name=M2 l=14u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -590 0 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 260 -530 0 0 {name=l11 lab=d2}
C {devices/lab_pin.sym} 260 -560 0 0 {name=l12 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -380 0 0 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -410 0 0 {name=l13 lab=d2}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l14 lab=vcasp}
C {devices/lab_pin.sym} 260 -350 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l16 lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -720 0 0 {name=M3 l=14u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -750 0 0 {name=l17 lab=vin}
C {devices/lab_pin.sym} 220 -720 0 0 {name=l18 lab=gate}
C {devices/lab_pin.sym} 260 -690 0 0 {name=l19 lab=d3}
C {devices/lab_pin.sym} 260 -720 0 0 {name=l20 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 0 {name=M6 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l21 lab=d3}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l22 lab=vcasp}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l23 lab=vref}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l24 lab=d3}
C {sg13g2_pr/npn13G2.sym} 80 -80 0 0 {name=Q1[35:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l25 lab=na}
C {devices/lab_pin.sym} 60 -80 0 0 {name=l26 lab=na}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -80 0 0 {name=Q2[287:0] model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l29 lab=nq2}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l30 lab=nq2}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -80 0 0 {name=R5[15:0] w=2e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l33 lab=nb,r5_[14:0]}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l34 lab=r5_[14:0],nq2}
C {sg13g2_pr/rppd.sym} 760 -80 0 0 {name=R6A[131:0] w=2e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 -110 0 0 {name=l35 lab=na,r6a_[130:0]}
C {devices/lab_pin.sym} 760 -50 0 0 {name=l36 lab=r6a_[130:0],vss}
C {sg13g2_pr/rppd.sym} 920 -80 0 0 {name=R6B[131:0] w=2e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l37 lab=nb,r6b_[130:0]}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l38 lab=r6b_[130:0],vss}
C {sg13g2_pr/rppd.sym} 1080 -80 0 0 {name=R4[75:0] w=2e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -110 0 0 {name=l39 lab=vref,r4_[74:0]}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l40 lab=r4_[74:0],vss}
