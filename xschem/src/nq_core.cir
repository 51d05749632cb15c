* nq_core: shared pMOS tail and the Vgs-squared pMOS quad
* Currents are the tt operating point of the schematic at X = Y = 0.
* io: vdd vss
* in: g1 g2 g3 g4 vbp pd
* out: outp outn
.subckt nq_core vdd vss g1 g2 g3 g4 outp outn vbp pd
XMsw nt pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; sleep switch: second off device in series, a few mV at 50 uA
XMta vs vbp nt vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; tail half: 6 units of vbp, 25 uA
XMtb vs vbp nt vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; tail half: Vdsat 0.15 V keeps vbp charge small
XM1 outp g1 vs vs sg13_lv_pmos w=5.2u l=1u ng=1 ; quad: 12.4 uA at Vov 0.25 V, L 1 um for square law, 5.2 um2 keeps the pair offset within the 2.4 mV budget
XM2 outn g2 vs vs sg13_lv_pmos w=5.2u l=1u ng=1 ; quad, as M1
XM3 outp g3 vs vs sg13_lv_pmos w=5.2u l=1u ng=1 ; quad, as M1
XM4 outn g4 vs vs sg13_lv_pmos w=5.2u l=1u ng=1 ; quad, as M1
.ends
