* nq_core: shared pMOS tail and the Vgs-squared pMOS quad
* Currents in brackets are the tt operating point of the schematic at X = Y = 0 (drain current, uA).
* io: vdd vss
* in: g1 g2 g3 g4 vbp pd
* out: outp outn
.subckt nq_core vdd vss g1 g2 g3 g4 outp outn vbp pd
XMsw nt pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; sleep switch: second off device in series, a few mV at 40 uA (tt 37.45 uA)
XMta vs vbp nt vdd sg13_lv_pmos w=16u l=0.5u ng=16 ; tail half: 16 p-units, 20 uA (tt 18.72 uA)
XMtb vs vbp nt vdd sg13_lv_pmos w=16u l=0.5u ng=16 ; tail half: 16 p-units, 20 uA (tt 18.72 uA)
XM1 outp g1 vs vs sg13_lv_pmos w=7.3u l=1.4u ng=1 ; quad: 10 uA at Vov 0.22 V; low Vov keeps the sinks' share small; 10 um2 for matching (tt 9.36 uA)
XM2 outn g2 vs vs sg13_lv_pmos w=7.3u l=1.4u ng=1 ; quad, as M1 (tt 9.36 uA)
XM3 outp g3 vs vs sg13_lv_pmos w=7.3u l=1.4u ng=1 ; quad, as M1 (tt 9.36 uA)
XM4 outn g4 vs vs sg13_lv_pmos w=7.3u l=1.4u ng=1 ; quad, as M1 (tt 9.36 uA)
.ends
