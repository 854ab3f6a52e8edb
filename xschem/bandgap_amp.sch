v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded-cascode bandgap amplifier, output on the mirror gate} 0 -900 0 0 0.5 0.5 {}
T {the gate is the only high-impedance node and is loaded by the mirror and C1 towards VIN,
so it follows VIN ripple} 0 -860 0 0 0.25 0.25 {}
T {tail 3 uA from the 1 uA bias} 360 -780 0 0 0.2 0.2 {}
T {M17: a floor of 0.7 to 2.8 uA, so the heavy tail node
charges before the reference current exists} 1880 -780 0 0 0.2 0.2 {}
T {input pair: 750 um2 each in weak inversion at about 3 uA.
At 1500 um2 its gate capacitance behind the core's node resistance
was the loop's second pole (42 deg at fast and -20 C). Body on the tail: with the body on VIN,
a 1 us VIN step drew about 2 uA through each gate-to-well
capacitance out of na and nb, and the drop across R3 turned
the amplifier the wrong way (VREF sagged to 0.32 V at tt)} 360 -600 0 0 0.2 0.2 {}
T {folding resistors (260 kohm) carry the fold at start-up,
before the sink line has charged; 0.06% match adds only 0.05 mV} 360 -380 0 0 0.2 0.2 {}
T {cascode gates on the tail node, 90 um2 so that
their Vgs mismatch across R1 and R2 stays near 0.1 mV} 720 -380 0 0 0.2 0.2 {}
T {load mirror 0.2 uA (fast, 85 C) to 0.4 uA (fast, -20 C) a side; kept small so that
p7 settles ahead of the gate at enable} 720 -780 0 0 0.2 0.2 {}
T {C1 to VIN sets the unity-gain frequency} 1040 -600 0 0 0.2 0.2 {}
T {off while en is low} 1040 -780 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=na}
C {devices/ipin.sym} 40 -710 0 0 {name=p4 lab=nb}
C {devices/opin.sym} 40 -680 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} 40 -620 0 0 {name=p7 lab=en}
C {devices/ipin.sym} 40 -590 0 0 {name=p8 lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -720 0 0 {name=M1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -750 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 180 -720 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 220 -720 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -720 0 0 {name=M2 l=8u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -750 0 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 300 -720 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 -690 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 -720 0 0 {name=l8 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -520 0 0 {name=M3 l=5u w=150u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -550 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 260 -490 0 0 {name=l11 lab=fa}
C {devices/lab_pin.sym} 260 -520 0 0 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -520 0 0 {name=M4 l=5u w=150u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l14 lab=nax}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l15 lab=fb}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l16 lab=tail}
C {sg13g2_pr/rppd.sym} 260 -280 0 0 {name=R1 w=1e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -310 0 0 {name=l17 lab=fa}
C {devices/lab_pin.sym} 260 -250 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 420 -280 0 0 {name=R2 w=1e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l19 lab=fb}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -440 0 0 {name=M5 l=30u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -470 0 0 {name=l21 lab=p7}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 760 -410 0 0 {name=l23 lab=fa}
C {devices/lab_pin.sym} 760 -440 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -440 0 0 {name=M6 l=30u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 920 -410 0 0 {name=l27 lab=fb}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -700 0 0 {name=M7 l=16u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -730 0 0 {name=l29 lab=vin}
C {devices/lab_pin.sym} 720 -700 0 0 {name=l30 lab=p7}
C {devices/lab_pin.sym} 760 -670 0 0 {name=l31 lab=p7}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l32 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=M8 l=16u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l33 lab=vin}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l34 lab=p7}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l36 lab=vin}
C {sg13g2_pr/cap_cmim.sym} 1080 -520 0 0 {name=C1 model=cap_cmim w=15.0e-6 l=15.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l37 lab=gate}
C {devices/lab_pin.sym} 1080 -490 0 0 {name=l38 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -720 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -750 0 0 {name=l39 lab=vin}
C {devices/lab_pin.sym} 1040 -720 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 1080 -690 0 0 {name=l41 lab=ib}
C {devices/lab_pin.sym} 1080 -720 0 0 {name=l42 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -720 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -750 0 0 {name=l43 lab=vin}
C {devices/lab_pin.sym} 1160 -720 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 1200 -690 0 0 {name=l45 lab=p7}
C {devices/lab_pin.sym} 1200 -720 0 0 {name=l46 lab=vin}
C {sg13g2_pr/rppd.sym} 560 -640 0 0 {name=R3[12:0] w=2e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -670 0 0 {name=l51 lab=na,rx_[11:0]}
C {devices/lab_pin.sym} 560 -610 0 0 {name=l52 lab=rx_[11:0],nax}
T {R3: 13 core resistor units (22 kohm) in series with the na input, so that
the gate-to-VIN capacitance of the input pair injects VIN ripple into equal
impedances on both sides (Q1 side 12 kohm plus R3, Q2 side R5 plus 13 kohm)} 560 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -720 0 0 {name=M12 l=8u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -750 0 0 {name=l55 lab=vin}
C {devices/lab_pin.sym} 1400 -720 0 0 {name=l56 lab=ib}
C {devices/lab_pin.sym} 1440 -690 0 0 {name=l57 lab=ns}
C {devices/lab_pin.sym} 1440 -720 0 0 {name=l58 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -440 0 0 {name=M13 l=20u w=64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -470 0 0 {name=l59 lab=ns}
C {devices/lab_pin.sym} 1400 -440 0 0 {name=l60 lab=ns}
C {devices/lab_pin.sym} 1440 -410 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1440 -440 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -440 0 0 {name=M14 l=20u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -470 0 0 {name=l63 lab=fa}
C {devices/lab_pin.sym} 1520 -440 0 0 {name=l64 lab=ns}
C {devices/lab_pin.sym} 1560 -410 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -440 0 0 {name=M15 l=20u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -470 0 0 {name=l67 lab=fb}
C {devices/lab_pin.sym} 1640 -440 0 0 {name=l68 lab=ns}
C {devices/lab_pin.sym} 1680 -410 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -440 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 -470 0 0 {name=l71 lab=ns}
C {devices/lab_pin.sym} 1760 -440 0 0 {name=l72 lab=en_b}
C {devices/lab_pin.sym} 1800 -410 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1800 -440 0 0 {name=l74 lab=vss}
T {fold sinks, each half the tail: M12 copies the tail into M13.
With the tail scaled from the reference current, the resistors alone
could not carry a large tail, and both cascodes cut off with the
mirror gate left floating low. Each side now sinks at least the
current the pair can send into it} 1420 -620 0 0 0.2 0.2 {}
T {640 um2 at W/L 1.6, about 1.7 uA each at fast. At 4u/40u they sat in triode
with fa near 0.2 V and shunted 63% (-20 C) to 86% (85 C) of the pair's
signal away from the cascodes (op of bg_loop at fast), so the loop
was four times slower hot than cold. At 160 um2 their mismatch put the
amplifier's offset sigma at 0.39 mV, at 360 um2 at 0.31 mV} 1540 -380 0 0 0.2 0.2 {}
T {off while en is low} 1760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -720 0 0 {name=M17 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -750 0 0 {name=l75 lab=vin}
C {devices/lab_pin.sym} 1880 -720 0 0 {name=l76 lab=en_b}
C {devices/lab_pin.sym} 1920 -690 0 0 {name=l77 lab=tail}
C {devices/lab_pin.sym} 1920 -720 0 0 {name=l78 lab=vin}
T {the tail is left to float while en is low: held at ground with the
pair's body on it, its release kicked na and nb at enable and stopped
the simulator at slow (timestep too small in a Q2 unit)} 1300 -800 0 0 0.2 0.2 {}
