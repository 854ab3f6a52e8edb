v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage bandgap amplifier, output on the mirror gate} 0 -1000 0 0 0.5 0.5 {}
T {a low-gain first stage at the branch nodes drives a degenerated folded cascode.
The gate stays the only high-impedance node and is loaded by the mirror and C1 towards VIN,
so it follows VIN ripple and the start-up acts on it alone} 0 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=na}
C {devices/ipin.sym} 40 -710 0 0 {name=p4 lab=nb}
C {devices/opin.sym} 40 -680 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} 40 -620 0 0 {name=p7 lab=en}
C {devices/ipin.sym} 40 -590 0 0 {name=p8 lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -720 0 0 {name=M1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 180 -720 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 -750 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} 220 -720 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -560 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l7 lab=vin}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l8 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l9 lab=p7}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l12 lab=vin}
T {off while en is low} 160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -720 0 0 {name=M2 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -690 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l15 lab=vin}
C {devices/lab_pin.sym} 420 -720 0 0 {name=l16 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -720 0 0 {name=M17 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -690 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 540 -720 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} 580 -720 0 0 {name=l20 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -520 0 0 {name=M3 l=5u w=150u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l21 lab=ub}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l24 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -520 0 0 {name=M4 l=5u w=150u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -490 0 0 {name=l25 lab=ua}
C {devices/lab_pin.sym} 540 -520 0 0 {name=l26 lab=nax}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l28 lab=tail}
C {sg13g2_pr/rppd.sym} 420 -360 0 0 {name=R4 w=0.5e-6 l=400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l29 lab=ub}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 580 -360 0 0 {name=R5 w=0.5e-6 l=400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -390 0 0 {name=l31 lab=ua}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 0 {name=M23 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l33 lab=ua}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l34 lab=ua}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l35 lab=ca}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=M24 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l37 lab=ca}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l38 lab=ca}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -400 0 0 {name=M25 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -430 0 0 {name=l41 lab=ub}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l42 lab=ub}
C {devices/lab_pin.sym} 860 -370 0 0 {name=l43 lab=cb}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -300 0 0 {name=M26 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -330 0 0 {name=l45 lab=cb}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l46 lab=cb}
C {devices/lab_pin.sym} 860 -270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 760 -640 0 0 {name=R3[12:0] w=2e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 -670 0 0 {name=l49 lab=na,rx_[11:0]}
C {devices/lab_pin.sym} 760 -610 0 0 {name=l50 lab=rx_[11:0],nax}
T {M2: 3 uA from the 1 uA bias. 6u/4u, the W/L of the old 12u/8u, so that
the bias line carries little more gate than before the second stage's tails were added} 360 -860 0 0 0.2 0.2 {}
T {M17: a floor of 0.1 to 0.6 uA, so the heavy tail node charges
before the reference current exists. Kept small because its
current raises the first stage's gain with VIN} 560 -800 0 0 0.2 0.2 {}
T {first stage, gain 5 to 8: input pair 750 um2 each in weak inversion at 1.5 to 2.1 uA a side.
At 1500 um2 its gate capacitance behind the core's node resistance was the loop's second
pole (42 deg at fast and -20 C). Body on the tail: with the body on VIN, a 1 us VIN step
drew about 2 uA through each gate-to-well capacitance out of na and nb and turned the
amplifier the wrong way. The inputs keep the old order, and the second stage crosses them back} 360 -620 0 0 0.2 0.2 {}
T {R4, R5: 800 squares (208 kohm) each, narrow so that their own capacitance
leaves both output poles above 5 MHz at every corner; 200 um2 puts their
mismatch near 0.1 mV at the input} 360 -280 0 0 0.2 0.2 {}
T {M23 to M26: two diodes in series limit a first-stage output, so that the
input device at na stays below its tail and the one at nb turns off.
Without them both outputs rose in the reference's high-current state with
14 uA of bias, the second stage's tails starved, both cascodes conducted,
and the op of bg_loop at fast came to rest at VREF 2.94 V. With them, the
state held by bg_single_state at fast puts ua at 2.0 V and ub at 0 V.
Off below about 1 V} 680 -230 0 0 0.2 0.2 {}
T {R3: 13 core resistor units (22 kohm) in series with the na input, so that
the gate-to-VIN capacitance of the input pair injects VIN ripple into equal
impedances on both sides (Q1 side 12 kohm plus R3, Q2 side R5 plus 13 kohm)} 760 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -720 0 0 {name=M18 l=12u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -690 0 0 {name=l51 lab=sa}
C {devices/lab_pin.sym} 1020 -720 0 0 {name=l52 lab=ib}
C {devices/lab_pin.sym} 1060 -750 0 0 {name=l53 lab=vin}
C {devices/lab_pin.sym} 1060 -720 0 0 {name=l54 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -720 0 0 {name=M19 l=12u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -690 0 0 {name=l55 lab=sb}
C {devices/lab_pin.sym} 1180 -720 0 0 {name=l56 lab=ib}
C {devices/lab_pin.sym} 1220 -750 0 0 {name=l57 lab=vin}
C {devices/lab_pin.sym} 1220 -720 0 0 {name=l58 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -560 0 0 {name=M20 l=5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -530 0 0 {name=l59 lab=fa}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l60 lab=ua}
C {devices/lab_pin.sym} 1060 -590 0 0 {name=l61 lab=sa}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l62 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -560 0 0 {name=M21 l=5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l63 lab=fb}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l64 lab=ub}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l65 lab=sb}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l66 lab=sb}
C {sg13g2_pr/rppd.sym} 1340 -640 0 0 {name=R6 w=0.5e-6 l=700e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 -670 0 0 {name=l67 lab=sa}
C {devices/lab_pin.sym} 1340 -610 0 0 {name=l68 lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -480 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 -510 0 0 {name=l69 lab=sa}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l70 lab=en_b}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1360 -480 0 0 {name=l72 lab=vss}
T {M18, M19: a tail of 1.5 uA for each side, so that the side a large signal
steers towards always exceeds its sink and recovers the gate from either state.
A common tail starved through the source resistors in the high-current state} 1000 -860 0 0 0.2 0.2 {}
T {M20, M21: 80 um2, whose offset the first stage divides; larger devices
loaded the first stage's outputs and lowered their poles} 1000 -660 0 0 0.2 0.2 {}
T {R6: 1400 squares between the sources cut the second stage's
gm by about the first stage's gain, set for 440 kHz at fast and -20 C,
where the loop is fastest} 1300 -700 0 0 0.2 0.2 {}
T {holds the sources low while en is low} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -280 0 0 {name=R1 w=0.5e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -310 0 0 {name=l73 lab=fa}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -280 0 0 {name=R2 w=0.5e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -310 0 0 {name=l75 lab=fb}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -440 0 0 {name=M5 l=15u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -470 0 0 {name=l77 lab=p7}
C {devices/lab_pin.sym} 1440 -440 0 0 {name=l78 lab=tail}
C {devices/lab_pin.sym} 1480 -410 0 0 {name=l79 lab=fa}
C {devices/lab_pin.sym} 1480 -440 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -440 0 0 {name=M6 l=15u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -470 0 0 {name=l81 lab=gate}
C {devices/lab_pin.sym} 1600 -440 0 0 {name=l82 lab=tail}
C {devices/lab_pin.sym} 1640 -410 0 0 {name=l83 lab=fb}
C {devices/lab_pin.sym} 1640 -440 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -720 0 0 {name=M7 l=16u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -690 0 0 {name=l85 lab=p7}
C {devices/lab_pin.sym} 1440 -720 0 0 {name=l86 lab=p7}
C {devices/lab_pin.sym} 1480 -750 0 0 {name=l87 lab=vin}
C {devices/lab_pin.sym} 1480 -720 0 0 {name=l88 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -720 0 0 {name=M8 l=16u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -690 0 0 {name=l89 lab=gate}
C {devices/lab_pin.sym} 1600 -720 0 0 {name=l90 lab=p7}
C {devices/lab_pin.sym} 1640 -750 0 0 {name=l91 lab=vin}
C {devices/lab_pin.sym} 1640 -720 0 0 {name=l92 lab=vin}
C {sg13g2_pr/cap_cmim.sym} 1780 -520 0 0 {name=C1 model=cap_cmim w=15.0e-6 l=15.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l93 lab=gate}
C {devices/lab_pin.sym} 1780 -490 0 0 {name=l94 lab=vin}
T {R1, R2: folding resistors (520 kohm) carry the fold at start-up,
before the sink line has charged; twice the old value halves the
cascodes' current and the share of their Vgs mismatch} 1000 -220 0 0 0.2 0.2 {}
T {cascode gates on the first stage's tail node. 75 um2 at W/L 1/3: at 3u/30u the
fold node sat at 0.15 V at slow and 85 C, the sinks went into triode and took
three quarters of the signal, and the loop ran at 105 kHz there} 1420 -380 0 0 0.2 0.2 {}
T {load mirror 0.3 uA (slow, 85 C) to 1 uA (fast, -20 C) a side; kept small so that
p7 settles ahead of the gate at enable} 1420 -820 0 0 0.2 0.2 {}
T {C1 to VIN sets the unity-gain frequency} 1740 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -720 0 0 {name=M12 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -690 0 0 {name=l95 lab=ns}
C {devices/lab_pin.sym} 1880 -720 0 0 {name=l96 lab=ib}
C {devices/lab_pin.sym} 1920 -750 0 0 {name=l97 lab=vin}
C {devices/lab_pin.sym} 1920 -720 0 0 {name=l98 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -440 0 0 {name=M13 l=20u w=64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -470 0 0 {name=l99 lab=ns}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l100 lab=ns}
C {devices/lab_pin.sym} 1920 -410 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1920 -440 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -440 0 0 {name=M14 l=20u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -470 0 0 {name=l103 lab=fa}
C {devices/lab_pin.sym} 2040 -440 0 0 {name=l104 lab=ns}
C {devices/lab_pin.sym} 2080 -410 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2080 -440 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -440 0 0 {name=M15 l=20u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 -470 0 0 {name=l107 lab=fb}
C {devices/lab_pin.sym} 2200 -440 0 0 {name=l108 lab=ns}
C {devices/lab_pin.sym} 2240 -410 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2240 -440 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -440 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -470 0 0 {name=l111 lab=ns}
C {devices/lab_pin.sym} 2360 -440 0 0 {name=l112 lab=en_b}
C {devices/lab_pin.sym} 2400 -410 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2400 -440 0 0 {name=l114 lab=vss}
T {fold sinks, each equal to its side's tail: M12 copies 3 uA into M13.
Each side sinks at least the current its tail sends into it, so both
cascodes conduct at start-up and neither can be cut off with the gate floating} 1880 -860 0 0 0.2 0.2 {}
T {640 um2 at W/L 1.6. At 22u/29u their lower gm/I cut the offset,
but the higher saturation voltage slowed the start-up at slow} 2040 -360 0 0 0.2 0.2 {}
T {off while en is low} 2360 -360 0 0 0.2 0.2 {}
T {the first stage's tail is left to float while en is low: held at ground with the
pair's body on it, its release kicked na and nb at enable and stopped the simulator
at slow (timestep too small in a Q2 unit)} 360 -180 0 0 0.2 0.2 {}
