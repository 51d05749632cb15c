* nq_adders: four FVF voltage adders, g = y + a x - b
* Each FVF node f is buffered onto a level-shift resistor, so M6 carries exactly the V-to-I current. The shift
* current has its own source and sink, so the buffer runs balanced and f does not move with the shift current.
* Currents in brackets are the tt operating point of the schematic at X = Y = 0 (drain current, uA).
* io: vdd vss
* in: xp xn yp yn vbp vbn vbs vbq pd fs
* out: g1 g2 g3 g4
.subckt nq_adders vdd vss xp xn yp yn g1 g2 g3 g4 vbp vbn vbs vbq pd fs
XMsw vda pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; sleep switch for the V-to-I sources, a few mV at 15 uA, common to all four gates (tt 14.76 uA)
XMbs bs pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; opens the buffer tails asleep: two off devices in series leak a tenth of one (tt 5.52 uA)
XMpi pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd inverter (tt off)
XMni pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd inverter (tt off)
XMfp fsb fs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; fs inverter (tt off)
XMfn fsb fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; fs inverter (tt off)
XMv1 f1 xp vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; V-to-I: 3.75 uA at Vov 0.17 V, the largest that the supply allows; 6 um2 for matching (tt 3.69 uA)
XM61 f1 yp g1 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; follower M6: 37 um2 for its share of the output offset; W/L sets a = sqrt(K5/K6), about 0.5 (tt 3.69 uA)
XMf1 g1 gf1 vss vss sg13_lv_nmos w=14u l=0.5u ng=2 ; FVF sink: wide so it still sinks the adder current at the lowest gate, near 0.06 V (tt 3.69 uA)
XMa1 ba1 f1 bt1 vss sg13_lv_nmos w=2u l=1u ng=1 ; buffer pair, equal to Mb: the pair carries no output current (tt 0.62 uA)
XMb1 sf1 sf1 bt1 vss sg13_lv_nmos w=2u l=1u ng=1 ; buffer pair, output side (tt 0.76 uA)
XMm1 ba1 ba1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; buffer mirror (tt 0.62 uA)
XMo1 sf1 ba1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; buffer mirror output (tt 0.63 uA)
XMt1 bt1 vbn bs vss sg13_lv_nmos w=2u l=1u ng=1 ; buffer tail, 1 n-unit, 1.25 uA, on the switched source bs (tt 1.38 uA)
XRl1 sf1 gf1 vss rppd w=0.5e-6 l=345e-6 b=0 m=1 ; level shift: Is lifts f about 0.45 V above Mf's gate so M6 stays saturated
XMr1 sf1 vbq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; shift source, 4 p-units of vbq: the current that Ms sinks, so the buffer carries none (tt 3.06 uA)
XCl1 f1 gf1 cap_cmim w=7e-6 l=7e-6 m=1 ; bypass: f drives Mf's gate directly at high frequency
XCf1 f1 vss cap_cmim w=8e-6 l=8e-6 m=1 ; FVF compensation: makes f the dominant pole of the loop
XMk1 fb1 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; wake boost, 4 p-units: the low-current FVF node alone took 150 ns to charge (tt off)
XMj1 f1 fsb fb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; wake boost switch, on while fs is high (tt off)
XMs1 gf1 vbs vss vss sg13_lv_nmos w=4u l=1u ng=2 ; level-shift sink, 2 units of the vbs line, about 3 uA; its error moves f, not g (tt 2.93 uA)
XMv2 f2 xp vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1 (tt 3.69 uA)
XM62 f2 yn g2 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; as M61 (tt 3.69 uA)
XMf2 g2 gf2 vss vss sg13_lv_nmos w=14u l=0.5u ng=2 ; as Mf1 (tt 3.69 uA)
XMa2 ba2 f2 bt2 vss sg13_lv_nmos w=2u l=1u ng=1 ; as Ma1 (tt 0.62 uA)
XMb2 sf2 sf2 bt2 vss sg13_lv_nmos w=2u l=1u ng=1 ; as Mb1 (tt 0.76 uA)
XMm2 ba2 ba2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as Mm1 (tt 0.62 uA)
XMo2 sf2 ba2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as Mo1 (tt 0.63 uA)
XMt2 bt2 vbn bs vss sg13_lv_nmos w=2u l=1u ng=1 ; as Mt1 (tt 1.38 uA)
XRl2 sf2 gf2 vss rppd w=0.5e-6 l=345e-6 b=0 m=1 ; as Rl1
XMr2 sf2 vbq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mr1 (tt 3.06 uA)
XCl2 f2 gf2 cap_cmim w=7e-6 l=7e-6 m=1 ; as Cl1
XCf2 f2 vss cap_cmim w=8e-6 l=8e-6 m=1 ; as Cf1
XMk2 fb2 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mk1 (tt off)
XMj2 f2 fsb fb2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as Mj1 (tt off)
XMs2 gf2 vbs vss vss sg13_lv_nmos w=4u l=1u ng=2 ; as Ms1 (tt 2.93 uA)
XMv3 f3 xn vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1 (tt 3.69 uA)
XM63 f3 yn g3 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; as M61 (tt 3.69 uA)
XMf3 g3 gf3 vss vss sg13_lv_nmos w=14u l=0.5u ng=2 ; as Mf1 (tt 3.69 uA)
XMa3 ba3 f3 bt3 vss sg13_lv_nmos w=2u l=1u ng=1 ; as Ma1 (tt 0.62 uA)
XMb3 sf3 sf3 bt3 vss sg13_lv_nmos w=2u l=1u ng=1 ; as Mb1 (tt 0.76 uA)
XMm3 ba3 ba3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as Mm1 (tt 0.62 uA)
XMo3 sf3 ba3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as Mo1 (tt 0.63 uA)
XMt3 bt3 vbn bs vss sg13_lv_nmos w=2u l=1u ng=1 ; as Mt1 (tt 1.38 uA)
XRl3 sf3 gf3 vss rppd w=0.5e-6 l=345e-6 b=0 m=1 ; as Rl1
XMr3 sf3 vbq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mr1 (tt 3.06 uA)
XCl3 f3 gf3 cap_cmim w=7e-6 l=7e-6 m=1 ; as Cl1
XCf3 f3 vss cap_cmim w=8e-6 l=8e-6 m=1 ; as Cf1
XMk3 fb3 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mk1 (tt off)
XMj3 f3 fsb fb3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as Mj1 (tt off)
XMs3 gf3 vbs vss vss sg13_lv_nmos w=4u l=1u ng=2 ; as Ms1 (tt 2.93 uA)
XMv4 f4 xn vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1 (tt 3.69 uA)
XM64 f4 yp g4 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; as M61 (tt 3.69 uA)
XMf4 g4 gf4 vss vss sg13_lv_nmos w=14u l=0.5u ng=2 ; as Mf1 (tt 3.69 uA)
XMa4 ba4 f4 bt4 vss sg13_lv_nmos w=2u l=1u ng=1 ; as Ma1 (tt 0.62 uA)
XMb4 sf4 sf4 bt4 vss sg13_lv_nmos w=2u l=1u ng=1 ; as Mb1 (tt 0.76 uA)
XMm4 ba4 ba4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as Mm1 (tt 0.62 uA)
XMo4 sf4 ba4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as Mo1 (tt 0.63 uA)
XMt4 bt4 vbn bs vss sg13_lv_nmos w=2u l=1u ng=1 ; as Mt1 (tt 1.38 uA)
XRl4 sf4 gf4 vss rppd w=0.5e-6 l=345e-6 b=0 m=1 ; as Rl1
XMr4 sf4 vbq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mr1 (tt 3.06 uA)
XCl4 f4 gf4 cap_cmim w=7e-6 l=7e-6 m=1 ; as Cl1
XCf4 f4 vss cap_cmim w=8e-6 l=8e-6 m=1 ; as Cf1
XMk4 fb4 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mk1 (tt off)
XMj4 f4 fsb fb4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as Mj1 (tt off)
XMs4 gf4 vbs vss vss sg13_lv_nmos w=4u l=1u ng=2 ; as Ms1 (tt 2.93 uA)
.ends
