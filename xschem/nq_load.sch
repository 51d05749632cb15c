v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -780 0 0 {name=p2 lab=vss}
C {iopin.sym} -1200 -760 0 0 {name=p3 lab=outp}
C {iopin.sym} -1200 -740 0 0 {name=p4 lab=outn}
C {opin.sym} -1200 -720 0 0 {name=p5 lab=vop}
C {opin.sym} -1200 -700 0 0 {name=p6 lab=von}
C {ipin.sym} -1200 -680 0 0 {name=p7 lab=vbp}
C {ipin.sym} -1200 -660 0 0 {name=p8 lab=vcmr}
C {ipin.sym} -1200 -640 0 0 {name=p9 lab=pd}
T {Loads: four equal rppd segments a side, 1 um wide, interleaved A B B A B A A B with dummies.
33 kOhm a side (not 26) because the sinks' output conductance (about 10 uS) shunts RL,
so RL || ro(sink) gives the 25 kOhm that the full-scale budget assumes.} -1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -400 0 0 {name=R1 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -430 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -900 -370 0 0 {name=l2 lab=rp1}
C {sg13g2_pr/rppd.sym} -900 -300 0 0 {name=R2 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -330 0 0 {name=l3 lab=rp1}
C {lab_pin.sym} -900 -270 0 0 {name=l4 lab=rp2}
C {sg13g2_pr/rppd.sym} -900 -200 0 0 {name=R3 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -230 0 0 {name=l5 lab=rp2}
C {lab_pin.sym} -900 -170 0 0 {name=l6 lab=rp3}
C {sg13g2_pr/rppd.sym} -900 -100 0 0 {name=R4 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -130 0 0 {name=l7 lab=rp3}
C {lab_pin.sym} -900 -70 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -700 -400 0 0 {name=R5 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -430 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -700 -370 0 0 {name=l10 lab=rn1}
C {sg13g2_pr/rppd.sym} -700 -300 0 0 {name=R6 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -330 0 0 {name=l11 lab=rn1}
C {lab_pin.sym} -700 -270 0 0 {name=l12 lab=rn2}
C {sg13g2_pr/rppd.sym} -700 -200 0 0 {name=R7 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -230 0 0 {name=l13 lab=rn2}
C {lab_pin.sym} -700 -170 0 0 {name=l14 lab=rn3}
C {sg13g2_pr/rppd.sym} -700 -100 0 0 {name=R8 w=1u l=31.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -130 0 0 {name=l15 lab=rn3}
C {lab_pin.sym} -700 -70 0 0 {name=l16 lab=vss}
T {Sinks: about 18 uA each in weak inversion (W/L 20) so they
stay in saturation down to 0.10 V. 80 um2 each gives
0.6 mV sigma of pair dVt, about 4.5 mV at the load nodes.
L = 2 um keeps the gate line near 1 pF, which the CMFB
slews in about 50 ns on wake-up.} -560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -420 -300 0 0 {name=l18 lab=vsink}
C {lab_pin.sym} -380 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l21 lab=outn}
C {lab_pin.sym} -420 -150 0 0 {name=l22 lab=vsink}
C {lab_pin.sym} -380 -120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -380 -150 0 1 {name=l24 lab=vss}
T {CMFB: one pair per load node against vcmr, each on its own unit tail.
The pair currents are odd in their input, so a differential swing
leaves no common-mode error (two devices in parallel on one tail
would pull the common mode down by about 20 mV at full scale).
Inputs 2u/2u at 2 uA, Vov about 0.2 V, for +-0.2 V of linear range;
wells tied to the tails for headroom at 1.08 V.
C1, C2 (about 100 fF): tail nodes to the sink line. The tails follow
the load common mode, so they give the loop a feedforward zero that
buys about 15 degrees of phase margin; the differential parts cancel.} -80 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l101 lab=tpa}
C {lab_pin.sym} 400 -370 0 0 {name=l102 lab=vsink}
C {sg13g2_pr/cap_cmim.sym} 480 -400 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 0 {name=l103 lab=tpb}
C {lab_pin.sym} 480 -370 0 0 {name=l104 lab=vsink}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 -470 0 1 {name=l27 lab=tpa}
C {lab_pin.sym} 20 -500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 220 -470 0 1 {name=l31 lab=tpb}
C {lab_pin.sym} 220 -500 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -370 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -400 0 1 {name=l33 lab=tpa}
C {lab_pin.sym} -20 -370 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 20 -340 0 1 {name=l35 lab=vmir}
C {lab_pin.sym} 20 -370 0 1 {name=l36 lab=tpa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -370 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -400 0 1 {name=l37 lab=tpa}
C {lab_pin.sym} 80 -370 0 0 {name=l38 lab=vcmr}
C {lab_pin.sym} 120 -340 0 1 {name=l39 lab=vsink}
C {lab_pin.sym} 120 -370 0 1 {name=l40 lab=tpa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -370 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -400 0 1 {name=l41 lab=tpb}
C {lab_pin.sym} 180 -370 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 220 -340 0 1 {name=l43 lab=vmir}
C {lab_pin.sym} 220 -370 0 1 {name=l44 lab=tpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -370 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -400 0 1 {name=l45 lab=tpb}
C {lab_pin.sym} 280 -370 0 0 {name=l46 lab=vcmr}
C {lab_pin.sym} 320 -340 0 1 {name=l47 lab=vsink}
C {lab_pin.sym} 320 -370 0 1 {name=l48 lab=tpb}
T {Mirror: W/L of a sink finger at 4.5 uA, so vmir sits near the
sink gate voltage. 11 um2 each keeps the common-mode offset
near 4 mV sigma; L = 1.5 um keeps its pole near 200 MHz.} -80 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M9 l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l49 lab=vmir}
C {lab_pin.sym} -20 -150 0 0 {name=l50 lab=vmir}
C {lab_pin.sym} 20 -120 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M10 l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l53 lab=vsink}
C {lab_pin.sym} 180 -150 0 0 {name=l54 lab=vmir}
C {lab_pin.sym} 220 -120 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l56 lab=vss}
T {Sleep: holds the sink line at vss
while vbp is at vdd. L = 0.5 um for
low leakage onto the line when awake.} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l57 lab=vsink}
C {lab_pin.sym} 380 -150 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 420 -120 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l60 lab=vss}
T {Followers: 14 uA each from three units, well on the source (gain 0.986).
40u/0.3u runs in weak inversion so Vsg stays under 0.46 V at ss_cold,
and gm of 0.32 mS puts the pole at the 200 fF pin near 230 MHz (tt).} 580 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 620 -470 0 1 {name=l63 lab=vop}
C {lab_pin.sym} 620 -500 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -500 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -530 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 700 -500 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 740 -470 0 1 {name=l67 lab=vop}
C {lab_pin.sym} 740 -500 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -530 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 820 -500 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 860 -470 0 1 {name=l71 lab=vop}
C {lab_pin.sym} 860 -500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -500 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -530 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1060 -500 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1100 -470 0 1 {name=l79 lab=von}
C {lab_pin.sym} 1100 -500 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1220 -470 0 1 {name=l83 lab=von}
C {lab_pin.sym} 1220 -500 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -500 0 0 {name=M18 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1300 -500 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1340 -470 0 1 {name=l87 lab=von}
C {lab_pin.sym} 1340 -500 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M20 l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l93 lab=vop}
C {lab_pin.sym} 780 -300 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 820 -270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l96 lab=vop}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M21 l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l97 lab=von}
C {lab_pin.sym} 1180 -300 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 1220 -270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l100 lab=von}
