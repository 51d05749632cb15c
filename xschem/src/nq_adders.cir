* nq_adders: four FVF voltage adders, g = y + a x - b
* Currents are the tt operating point of the schematic at X = Y = 0.
* io: vdd vss
* in: xp xn yp yn vbp vbn pd
* out: g1 g2 g3 g4
.subckt nq_adders vdd vss xp xn yp yn g1 g2 g3 g4 vbp vbn pd
XMsw vda pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; sleep switch for the V-to-I sources, a few mV at 15 uA, common to all four gates
XMv1 f1 xp vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; V-to-I: 3.6 uA at Vov 0.17 V; Vov as large as the supply allows so the low side stays out of weak inversion; 6 um2 for matching; a about 0.5 with M6
XM61 f1 yp g1 vss sg13_lv_nmos w=5.2u l=3u ng=1 ; follower M6: 4.9 uA; 15.6 um2 for 1 mV sigma; W/L sets a = sqrt(K5/K6)
XMf1 g1 gf1 vss vss sg13_lv_nmos w=28u l=1u ng=4 ; FVF sink: wide so it still sinks the adder current at the lowest gate, near 0.08 V
XRl1 f1 gf1 vss rppd w=0.5e-6 l=522e-6 b=0 m=1 ; level shift: 1.6 uA lifts f1 0.42 V above Mf's gate so M6 stays saturated
XCl1 f1 gf1 cap_cmim w=6e-6 l=6e-6 m=1 ; bypass: with the 0.2 pF of Mf gate a lag network that helps the FVF loop
XCf1 f1 vss cap_cmim w=4e-6 l=4e-6 m=1 ; FVF compensation: makes f the dominant pole of the loop
XMs1 gf1 vbn vss vss sg13_lv_nmos w=4.6u l=2u ng=1 ; level-shift sink, 1.6 uA from vbn
XMc1 f1 vbp vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1 ; level-shift return, 2.9 uA: M6 carries the V-to-I current plus 1.3 uA; 9 um2 since its error acts as a Y offset
XMv2 f2 xp vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1
XM62 f2 yn g2 vss sg13_lv_nmos w=5.2u l=3u ng=1 ; as M61
XMf2 g2 gf2 vss vss sg13_lv_nmos w=28u l=1u ng=4 ; as Mf1
XRl2 f2 gf2 vss rppd w=0.5e-6 l=522e-6 b=0 m=1 ; as Rl1
XCl2 f2 gf2 cap_cmim w=6e-6 l=6e-6 m=1 ; as Cl1
XCf2 f2 vss cap_cmim w=4e-6 l=4e-6 m=1 ; as Cf1
XMs2 gf2 vbn vss vss sg13_lv_nmos w=4.6u l=2u ng=1 ; as Ms1
XMc2 f2 vbp vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1 ; as Mc1
XMv3 f3 xn vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1
XM63 f3 yn g3 vss sg13_lv_nmos w=5.2u l=3u ng=1 ; as M61
XMf3 g3 gf3 vss vss sg13_lv_nmos w=28u l=1u ng=4 ; as Mf1
XRl3 f3 gf3 vss rppd w=0.5e-6 l=522e-6 b=0 m=1 ; as Rl1
XCl3 f3 gf3 cap_cmim w=6e-6 l=6e-6 m=1 ; as Cl1
XCf3 f3 vss cap_cmim w=4e-6 l=4e-6 m=1 ; as Cf1
XMs3 gf3 vbn vss vss sg13_lv_nmos w=4.6u l=2u ng=1 ; as Ms1
XMc3 f3 vbp vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1 ; as Mc1
XMv4 f4 xn vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1
XM64 f4 yp g4 vss sg13_lv_nmos w=5.2u l=3u ng=1 ; as M61
XMf4 g4 gf4 vss vss sg13_lv_nmos w=28u l=1u ng=4 ; as Mf1
XRl4 f4 gf4 vss rppd w=0.5e-6 l=522e-6 b=0 m=1 ; as Rl1
XCl4 f4 gf4 cap_cmim w=6e-6 l=6e-6 m=1 ; as Cl1
XCf4 f4 vss cap_cmim w=4e-6 l=4e-6 m=1 ; as Cf1
XMs4 gf4 vbn vss vss sg13_lv_nmos w=4.6u l=2u ng=1 ; as Ms1
XMc4 f4 vbp vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1 ; as Mc1
.ends
