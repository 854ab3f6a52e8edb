v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap start-up, bias outputs and cascode bias} 0 -1060 0 0 0.5 0.5 {}
T {hold everything off while en is low} 200 -980 0 0 0.2 0.2 {}
T {0.5 uA copy of the branch current, mirrored 2:1
to the three 1 uA outputs and 1:1 to the cascode bias} 200 -800 0 0 0.2 0.2 {}
T {M11 long and narrow, so that its Vsg holds the mirror
drains 0.8 to 1.0 V below VIN at every corner} 860 -800 0 0 0.2 0.2 {}
T {release detector: 2 uA copy into R1 (620 kohm, same rppd
as the core, so the final voltage tracks VREF). M14 sits near
its zero-temperature-coefficient bias and pulls det down once
the branch current passes 72% (fast) to 84% (slow) of its final value} 200 -500 0 0 0.2 0.2 {}
T {kick = en and not released. run rises about 2 us after release
and then holds until en falls (M33 to M35), so a line step that sags
VREF never drops en_pass; the injection itself stays armed} 860 -500 0 0 0.2 0.2 {}
T {injection: kick pulls the mirror gate down through M25 and R2,
and vcasp through R3 so that the cascodes conduct at once.
M27, M28 and R6 hold the gate of M25 near two Vgs, so the injection
is near Vgs/(R2+R7), R2+R7 about 270 kohm, at any VIN;
all of it is off once released} 860 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 40 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -940 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 -910 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} 40 -880 0 0 {name=p5 lab=gate}
C {devices/opin.sym} 40 -850 0 0 {name=p6 lab=vcasp}
C {devices/iopin.sym} 40 -820 0 0 {name=p7 lab=ib_bga}
C {devices/iopin.sym} 40 -790 0 0 {name=p8 lab=ib_ea}
C {devices/iopin.sym} 40 -760 0 0 {name=p9 lab=ib_pg}
C {devices/opin.sym} 40 -730 0 0 {name=p10 lab=run}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -920 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -950 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 220 -920 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 260 -890 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 260 -920 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -920 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -950 0 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 340 -920 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 380 -890 0 0 {name=l7 lab=vcasp}
C {devices/lab_pin.sym} 380 -920 0 0 {name=l8 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -920 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -950 0 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 460 -920 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 500 -890 0 0 {name=l11 lab=det}
C {devices/lab_pin.sym} 500 -920 0 0 {name=l12 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -700 0 0 {name=M4 l=14u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -730 0 0 {name=l13 lab=vin}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 260 -670 0 0 {name=l15 lab=n0}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l16 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -600 0 0 {name=M5 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -630 0 0 {name=l17 lab=n0}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l18 lab=n0}
C {devices/lab_pin.sym} 260 -570 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -600 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l21 lab=n0}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l22 lab=en_b}
C {devices/lab_pin.sym} 380 -570 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -600 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l25 lab=ib_bga}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l26 lab=n0}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=M8 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l29 lab=ib_ea}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l30 lab=n0}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -600 0 0 {name=M9 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 0 {name=l33 lab=ib_pg}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l34 lab=n0}
C {devices/lab_pin.sym} 740 -570 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -600 0 0 {name=M10 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l37 lab=vcasp}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l38 lab=n0}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -700 0 0 {name=M11 l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l42 lab=vcasp}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l43 lab=vcasp}
C {devices/lab_pin.sym} 900 -700 0 0 {name=l44 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -400 0 0 {name=M12 l=14u w=8.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 0 {name=l45 lab=vin}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l46 lab=gate}
C {devices/lab_pin.sym} 260 -370 0 0 {name=l47 lab=s}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l48 lab=vin}
C {sg13g2_pr/rppd.sym} 260 -290 0 0 {name=R1 w=0.5e-6 l=1200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -320 0 0 {name=l49 lab=s}
C {devices/lab_pin.sym} 260 -260 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M13 l=14u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l51 lab=m13s}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l52 lab=gate}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l53 lab=det}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l54 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -290 0 0 {name=M14 l=22u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l55 lab=det}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l56 lab=s}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -420 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l59 lab=vin}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l60 lab=det}
C {devices/lab_pin.sym} 900 -390 0 0 {name=l61 lab=detn}
C {devices/lab_pin.sym} 900 -420 0 0 {name=l62 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -340 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l63 lab=detn}
C {devices/lab_pin.sym} 860 -340 0 0 {name=l64 lab=det}
C {devices/lab_pin.sym} 900 -310 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 900 -340 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -440 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l67 lab=vin}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l68 lab=en_b}
C {devices/lab_pin.sym} 1020 -410 0 0 {name=l69 lab=k1}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l70 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -360 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l71 lab=k1}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l72 lab=detn}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l73 lab=kick}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l74 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -360 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -390 0 0 {name=l75 lab=kick}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l76 lab=en_b}
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -360 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -390 0 0 {name=l79 lab=kick}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l80 lab=detn}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1260 -360 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -440 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -470 0 0 {name=l83 lab=vin}
C {devices/lab_pin.sym} 1340 -440 0 0 {name=l84 lab=delay}
C {devices/lab_pin.sym} 1380 -410 0 0 {name=l85 lab=runb}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l86 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -360 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -390 0 0 {name=l87 lab=runb}
C {devices/lab_pin.sym} 1340 -360 0 0 {name=l88 lab=delay}
C {devices/lab_pin.sym} 1380 -330 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -440 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l91 lab=vin}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l92 lab=runb}
C {devices/lab_pin.sym} 1500 -410 0 0 {name=l93 lab=run}
C {devices/lab_pin.sym} 1500 -440 0 0 {name=l94 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -360 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -390 0 0 {name=l95 lab=run}
C {devices/lab_pin.sym} 1460 -360 0 0 {name=l96 lab=runb}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1500 -360 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -120 0 0 {name=M25 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l99 lab=gate}
C {devices/lab_pin.sym} 860 -120 0 0 {name=l100 lab=kg}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l101 lab=ri}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -30 0 0 {name=R2 w=0.5e-6 l=310e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l103 lab=ri}
C {devices/lab_pin.sym} 900 0 0 0 {name=l104 lab=r2m}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -120 0 0 {name=M26 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l105 lab=vcasp}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l106 lab=kick}
C {devices/lab_pin.sym} 1060 -90 0 0 {name=l107 lab=rc}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 1060 -30 0 0 {name=R3 w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l109 lab=rc}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 720 -150 0 0 {name=R4 w=0.5e-6 l=400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l111 lab=kick}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l112 lab=kt}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=M27 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l113 lab=kg}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l114 lab=kt}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l115 lab=kc}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=M28 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l117 lab=kc}
C {devices/lab_pin.sym} 680 60 0 0 {name=l118 lab=kc}
C {devices/lab_pin.sym} 720 90 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -260 0 0 {name=M29 l=14u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l200 lab=vin}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l201 lab=gate}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l202 lab=delay}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l203 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -160 0 0 {name=M30 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l204 lab=delay}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l205 lab=det}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l206 lab=rs}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l207 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 -200 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l208 lab=delay}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l209 lab=vss}
T {run delay: M29 copies about 0.25 uA of the branch
current into C1 (about 50 fF) once released, and M30
empties it while det is high. The delay only has to
outlast the last few tens of mV of VREF's approach} 1380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l210 lab=vin}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l211 lab=detn}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l212 lab=m13s}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l213 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -400 0 0 {name=M31 l=400u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l214 lab=vin}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l216 lab=pu}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l217 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=M34 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l218 lab=rs}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l219 lab=runb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l221 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -120 0 0 {name=M33 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -150 0 0 {name=l222 lab=vin}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l223 lab=runb}
C {devices/lab_pin.sym} 1460 -90 0 0 {name=l224 lab=delay}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l225 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -20 0 0 {name=M35 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -50 0 0 {name=l226 lab=delay}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l227 lab=en_b}
C {devices/lab_pin.sym} 1460 10 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l229 lab=vss}
T {hysteresis: M32 drops M13 out once released, so only the leakage
of M31 holds det up and the injection re-arms near half the current} 380 -560 0 0 0.2 0.2 {}
T {M31 and M36: a pull-up of 15 to 70 nA, small against M13 near release,
so that det rises in the zero-current state, where M13 and M14
are both off and leakage alone would leave det at mid-rail.
Gates on VSS, never switched: M3 holds det at VIN in power-down, so the
pull-up carries no current there. Switched by en_b, their 200 um2 gates
threw pu tens of volts inside Newton iterations at the enable edge, and
a second enable stopped the solver in a Q2 unit of the core} 560 -460 0 0 0.2 0.2 {}
T {run latch; M33 weak against the M35 reset} 1420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -320 0 0 {name=M36 l=400u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l232 lab=pu}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 580 -290 0 0 {name=l234 lab=det}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l235 lab=vin}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l236 lab=vin}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l237 lab=det}
T {C3 (0.1 pF) to VIN: det is a few fF otherwise, and the enable edge
and the gate's fall through M13 pulled it low before any current flowed} 700 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -440 0 0 {name=M39 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -470 0 0 {name=l240 lab=vin}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l241 lab=detn}
C {devices/lab_pin.sym} 1720 -410 0 0 {name=l242 lab=pf}
C {devices/lab_pin.sym} 1720 -440 0 0 {name=l243 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -340 0 0 {name=M38 l=14u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l244 lab=pf}
C {devices/lab_pin.sym} 1680 -340 0 0 {name=l245 lab=gate}
C {devices/lab_pin.sym} 1720 -310 0 0 {name=l246 lab=gate}
C {devices/lab_pin.sym} 1720 -340 0 0 {name=l247 lab=vin}
T {fade: M38 is a diode load of 0.8 branch on the gate while
kick is high, so the injection and the load balance near the
final current at every corner and the gate slows down before det
releases instead of overshooting by its lag. Twice the load and
twice the injection of the first repair (8u, about 550 kohm) reach
the same balance sooner: bg_start at slow 3.3 us and 0.64 V peak
against 4.8 us and 0.73 V} 1760 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -120 0 0 {name=M37 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l248 lab=ib_bga}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l249 lab=kg}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l250 lab=rb}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l251 lab=vss}
C {sg13g2_pr/rppd.sym} 1720 -30 0 0 {name=R5 w=0.5e-6 l=2000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l252 lab=rb}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l253 lab=vss}
T {M37 and R5 bias the bandgap amplifier with about 0.5 uA while kick
is high. Its own bias follows the branch current and reached the
fold only after release, so the gate ran on for 0.5 us unheld} 1760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -150 0 0 {name=R6 w=0.5e-6 l=250e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l254 lab=kt}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l255 lab=kg}
C {sg13g2_pr/rhigh.sym} 900 90 0 0 {name=R7 w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 60 0 0 {name=l256 lab=r2m}
C {devices/lab_pin.sym} 900 120 0 0 {name=l257 lab=vss}
T {R6 (130 kohm) turns the M27-M28 stack into a peaking
source: kg rises with the stack current by two Vgs and
falls by the drop on R6: from VIN 2.0 to 3.3 V, kg moves
by 0.14 V at most at ff and ss, -20 and 85 C, and by 0.49
to 0.58 V with no R6 (DC sweep of the stack alone)} 440 -260 0 0 0.2 0.2 {}
T {R7 (rhigh, -2300 ppm/K) is about 40% of R2+R7, so the
injection grows with temperature as the final current does;
with rppd alone it fell short hot and overshot cold} 940 60 0 0 0.2 0.2 {}
