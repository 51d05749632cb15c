* nq_load: rppd loads, sinks under common-mode feedback, pMOS output followers
* Currents in brackets are the tt operating point of the schematic at X = Y = 0 (drain current, uA).
* io: vdd vss outp outn
* in: vbp vcmr pd fs
* out: vop von
.subckt nq_load vdd vss outp outn vop von vbp vcmr pd fs
XR1 outp rp1 vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, 4 segments of 5.25 kOhm a side, interleaved A B B A B A A B with dummies in layout
XR2 rp1 rp2 vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, as R1
XR3 rp2 rp3 vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, as R1
XR4 rp3 vss vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, as R1
XR5 outn rn1 vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, as R1
XR6 rn1 rn2 vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, as R1
XR7 rn2 rn3 vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, as R1
XR8 rn3 vss vss rppd w=1e-6 l=20.2e-6 b=0 m=1 ; load, as R1
XM1 outp vsink vss vss sg13_lv_nmos w=40u l=2u ng=4 ; sink, 7 uA at 0.35 uA a square: weak inversion, Vdsat 0.10 to 0.14 V; 80 um2 for matching, a gate line light enough to come up on wake (tt 7.05 uA)
XM2 outn vsink vss vss sg13_lv_nmos w=40u l=2u ng=4 ; sink, as M1 (tt 7.05 uA)
XC1 tpa vsink cap_cmim w=8e-6 l=8e-6 m=1 ; feedforward zero: the tails follow the load common mode, the differential parts cancel
XC2 tpb vsink cap_cmim w=8e-6 l=8e-6 m=1 ; as C1
XM3 tpa vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 ; CMFB tail, 3 p-units, 3.75 uA (tt 3.73 uA)
XM4 tpb vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 ; CMFB tail, as M3 (tt 3.73 uA)
XM5 vmir outp tpa tpa sg13_lv_pmos w=2u l=2u ng=1 ; CMFB sense pair, one per load node, so a differential swing leaves no common-mode error (tt 1.90 uA)
XM6 vsink vcmr tpa tpa sg13_lv_pmos w=2u l=2u ng=1 ; CMFB reference side (tt 1.83 uA)
XM7 vmir outn tpb tpb sg13_lv_pmos w=2u l=2u ng=1 ; CMFB sense pair, as M5 (tt 1.90 uA)
XM8 vsink vcmr tpb tpb sg13_lv_pmos w=2u l=2u ng=1 ; CMFB reference side, as M6 (tt 1.83 uA)
XM9 vmir vmir vss vss sg13_lv_nmos w=7.5u l=1.5u ng=1 ; CMFB mirror: L 1.5 um keeps its pole near 200 MHz (tt 3.80 uA)
XM10 vsink vmir vss vss sg13_lv_nmos w=7.5u l=1.5u ng=1 ; CMFB mirror output onto the sink gates (tt 3.66 uA)
XMkb vkb vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=6 ; sink-line boost, 6 p-units: the CMFB tails alone took the 1 pF sink line 60 ns to come up on wake, while the quad current already flowed (off awake)
XMjb vkb fs vsink vss sg13_lv_nmos w=1u l=0.13u ng=1 ; boost switch, on while fs is high; an nMOS passes the 0.2 V line from fs directly (off awake)
XM11 vsink pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; holds the sink line low asleep (tt off)
XM12 vop vbp vdd vdd sg13_lv_pmos w=9u l=0.5u ng=9 ; follower source, 9 p-units, 11.25 uA (tt 11.47 uA)
XM16 von vbp vdd vdd sg13_lv_pmos w=9u l=0.5u ng=9 ; follower source, as M12 (tt 11.47 uA)
XM20 vss outp vop vop sg13_lv_pmos w=40u l=0.3u ng=4 ; output follower, well on its source: gain 0.986, pole at 200 fF above 200 MHz (tt 11.47 uA)
XM21 vss outn von von sg13_lv_pmos w=40u l=0.3u ng=4 ; output follower, as M20 (tt 11.47 uA)
.ends
