* nq_adders: four FVF voltage adders, g = y + a x - b
* A slow transconductor holds each FVF node f at vfr, the switching point of a pMOS against two stacked nMOS
* diodes, by trimming Mf's gate gf; Cl carries the fast part of the loop from f to gf. f then sits where both M6
* and the V-to-I device keep their margin, whatever Mf's threshold, and nothing but Mv and M6 draws from f.
* Currents in brackets are the tt operating point of the schematic at X = Y = 0 (drain current, uA).
* io: vdd vss
* in: xp xn yp yn vbp vbn pd fs
* out: g1 g2 g3 g4
.subckt nq_adders vdd vss xp xn yp yn g1 g2 g3 g4 vbp vbn pd fs
XMsw vda pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; sleep switch for the V-to-I sources and the reference, a few mV at 16 uA (tt 15.57)
XMbs bs pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; opens the transconductor tails asleep: a few mV at 8 uA (tt 7.97)
XMpi pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd inverter (tt off)
XMni pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd inverter (tt off)
XMfp fsb fs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; fs inverter (tt off)
XMfn fsb fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; fs inverter (tt off)
XMrp vfr vfr vda vdd sg13_lv_pmos w=5u l=4u ng=1 ; reference, p side: its weight against the n stack puts vfr at 0.65 to 0.68 V at 1.08 V at every process and temperature (tt 0.84)
XMrn vfr vfr rsn vss sg13_lv_nmos w=1u l=4u ng=1 ; reference, n side over Mrd: two nMOS thresholds against one pMOS threshold cancel the process spread (tt 0.84)
XMrd rsn rsn vss vss sg13_lv_nmos w=1u l=4u ng=1 ; reference, n diode (tt 0.84)
XMv1 f1 xp vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; V-to-I: 3.75 uA at Vov 0.17 V, the largest that the supply allows; 6 um2 for matching (tt 3.68)
XM61 f1 yp g1 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; follower M6: 14.5 um2 for its share of the output offset; W/L sets a = sqrt(K5/K6), about 0.5 (tt 3.68)
XMf1 g1 gf1 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 ; FVF sink: narrow, so gf stays at 0.15 V or more at ff_hot and the transconductor's pull-down stays at the edge of saturation (tt 3.68)
XMa1 da1 f1 ta1 vss sg13_lv_nmos w=1u l=1u ng=1 ; transconductor pair, f side: W/L 1 keeps its drain 40 mV clear at ss_hot (tt 1.00)
XMb1 db1 vfr tb1 vss sg13_lv_nmos w=1u l=1u ng=1 ; transconductor pair, reference side, as Ma (tt 0.99)
XMta1 ta1 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; tail a side, an n-unit at twice its length, about 1 uA: less current noise into gf than a whole unit, and still enough to slew gf on wake; a tail a side leaves the degeneration no current at balance (tt 1.00)
XMtb1 tb1 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; tail, as Mta (tt 1.00)
XRd1 ta1 tb1 vss rhigh w=0.5e-6 l=200e-6 b=0 m=1 ; degeneration, about 0.5 MOhm: 1.3 uS keeps the regulation's crossing at 4 to 7 MHz, under the fast loop through Cl
XMca1 da1 da1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; p mirror diode: L 2 um for a 1% current match, whose error moves f by the mismatch over 1.3 uS (tt 1.00)
XMoa1 gf1 da1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; p mirror, pulls gf up (tt 1.01)
XMcb1 db1 db1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; p mirror diode, reference side, as Mca (tt 0.99)
XMob1 eb1 db1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; p mirror into the n mirror (tt 1.00)
XMdb1 eb1 eb1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; n mirror diode: L 2 um for matching; shorter would put less capacitance on eb (tt 1.00)
XMeb1 gf1 eb1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; n mirror, pulls gf down (tt 1.01)
XMz1 gf1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds gf low asleep, where the transconductor leaves it floating (tt off)
XCl1 f1 gf1 cap_cmim w=7e-6 l=7e-6 m=1 ; bypass: f drives Mf's gate directly at high frequency
XCf1 f1 cz1 cap_cmim w=8e-6 l=8e-6 m=1 ; FVF compensation: makes f the dominant pole of the fast loop
XRz1 cz1 vss vss rppd w=0.5e-6 l=15e-6 b=0 m=1 ; about 7.8 kOhm under Cf: a zero near 210 MHz, above the fast loop's crossing, lifts its margin by 11 to 18 deg
XMk1 fb1 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; wake boost, 4 p-units: the low-current FVF node alone takes 150 ns to charge (tt off)
XMj1 f1 fsb fb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; wake boost switch, on while fs is high (tt off)
XMv2 f2 xp vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1 (tt 3.68)
XM62 f2 yn g2 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; as M61 (tt 3.68)
XMf2 g2 gf2 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 ; as Mf1 (tt 3.68)
XMa2 da2 f2 ta2 vss sg13_lv_nmos w=1u l=1u ng=1 ; as Ma1 (tt 1.00)
XMb2 db2 vfr tb2 vss sg13_lv_nmos w=1u l=1u ng=1 ; as Mb1 (tt 0.99)
XMta2 ta2 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mta1 (tt 1.00)
XMtb2 tb2 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mtb1 (tt 1.00)
XRd2 ta2 tb2 vss rhigh w=0.5e-6 l=200e-6 b=0 m=1 ; as Rd1
XMca2 da2 da2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mca1 (tt 1.00)
XMoa2 gf2 da2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Moa1 (tt 1.01)
XMcb2 db2 db2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mcb1 (tt 0.99)
XMob2 eb2 db2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mob1 (tt 1.00)
XMdb2 eb2 eb2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mdb1 (tt 1.00)
XMeb2 gf2 eb2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; as Meb1 (tt 1.01)
XMz2 gf2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as Mz1 (tt off)
XCl2 f2 gf2 cap_cmim w=7e-6 l=7e-6 m=1 ; as Cl1
XCf2 f2 cz2 cap_cmim w=8e-6 l=8e-6 m=1 ; as Cf1
XRz2 cz2 vss vss rppd w=0.5e-6 l=15e-6 b=0 m=1 ; as Rz1
XMk2 fb2 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mk1 (tt off)
XMj2 f2 fsb fb2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as Mj1 (tt off)
XMv3 f3 xn vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1 (tt 3.68)
XM63 f3 yn g3 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; as M61 (tt 3.68)
XMf3 g3 gf3 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 ; as Mf1 (tt 3.68)
XMa3 da3 f3 ta3 vss sg13_lv_nmos w=1u l=1u ng=1 ; as Ma1 (tt 1.00)
XMb3 db3 vfr tb3 vss sg13_lv_nmos w=1u l=1u ng=1 ; as Mb1 (tt 0.99)
XMta3 ta3 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mta1 (tt 1.00)
XMtb3 tb3 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mtb1 (tt 1.00)
XRd3 ta3 tb3 vss rhigh w=0.5e-6 l=200e-6 b=0 m=1 ; as Rd1
XMca3 da3 da3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mca1 (tt 1.00)
XMoa3 gf3 da3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Moa1 (tt 1.01)
XMcb3 db3 db3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mcb1 (tt 0.99)
XMob3 eb3 db3 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mob1 (tt 1.00)
XMdb3 eb3 eb3 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mdb1 (tt 1.00)
XMeb3 gf3 eb3 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; as Meb1 (tt 1.01)
XMz3 gf3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as Mz1 (tt off)
XCl3 f3 gf3 cap_cmim w=7e-6 l=7e-6 m=1 ; as Cl1
XCf3 f3 cz3 cap_cmim w=8e-6 l=8e-6 m=1 ; as Cf1
XRz3 cz3 vss vss rppd w=0.5e-6 l=15e-6 b=0 m=1 ; as Rz1
XMk3 fb3 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mk1 (tt off)
XMj3 f3 fsb fb3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as Mj1 (tt off)
XMv4 f4 xn vda vda sg13_lv_pmos w=4u l=1.5u ng=1 ; as Mv1 (tt 3.68)
XM64 f4 yp g4 vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; as M61 (tt 3.68)
XMf4 g4 gf4 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 ; as Mf1 (tt 3.68)
XMa4 da4 f4 ta4 vss sg13_lv_nmos w=1u l=1u ng=1 ; as Ma1 (tt 1.00)
XMb4 db4 vfr tb4 vss sg13_lv_nmos w=1u l=1u ng=1 ; as Mb1 (tt 0.99)
XMta4 ta4 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mta1 (tt 1.00)
XMtb4 tb4 vbn bs vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mtb1 (tt 1.00)
XRd4 ta4 tb4 vss rhigh w=0.5e-6 l=200e-6 b=0 m=1 ; as Rd1
XMca4 da4 da4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mca1 (tt 1.00)
XMoa4 gf4 da4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Moa1 (tt 1.01)
XMcb4 db4 db4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mcb1 (tt 0.99)
XMob4 eb4 db4 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; as Mob1 (tt 1.00)
XMdb4 eb4 eb4 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; as Mdb1 (tt 1.00)
XMeb4 gf4 eb4 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; as Meb1 (tt 1.01)
XMz4 gf4 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as Mz1 (tt off)
XCl4 f4 gf4 cap_cmim w=7e-6 l=7e-6 m=1 ; as Cl1
XCf4 f4 cz4 cap_cmim w=8e-6 l=8e-6 m=1 ; as Cf1
XRz4 cz4 vss vss rppd w=0.5e-6 l=15e-6 b=0 m=1 ; as Rz1
XMk4 fb4 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; as Mk1 (tt off)
XMj4 f4 fsb fb4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as Mj1 (tt off)
.ends
