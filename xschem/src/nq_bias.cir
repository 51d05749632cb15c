* nq_bias: reference mirror, bias lines, input common-mode references, power-down
* Currents are the tt operating point of the schematic at X = Y = 0.
* io: vdd vss
* in: iref pd
* out: vbp vbn vcmr vxcm vycm
.subckt nq_bias vdd vss iref pd vbp vbn vcmr vxcm vycm
XMip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd inverter
XMin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd inverter
XMsw iref pdb vbn vss sg13_lv_nmos w=4u l=0.13u ng=1 ; opens the iref path asleep
XMref vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 ; iref diode, 10 uA at 0.5 uA/sq, about 0.26 V
XMoff vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds vbn low asleep
XMn1 vbp vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 ; 4.6 uA into the vbp diode: its Vds is 0.5 V above the diode's
XMpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; vbp diode: one unit, 4.6 uA, Vdsat 0.15 V
XMup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds vbp at vdd asleep: every pMOS source off
XMcr vcmr vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; half unit, 2.5 uA into Rcr
XRcr vcmr vss vss rppd w=0.5e-6 l=176e-6 b=0 m=1 ; vcmr 0.226 V; rppd, so it follows the loads' corner
XMxr vxcm vxcm vdd vdd sg13_lv_pmos w=0.67u l=1.5u ng=1 ; V-to-I replica at a sixth: X centred on it sets the adder current by the bias at every corner
XMxs vxcm vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 0.7 uA through the X replica (single finger against the reference's 10 um ones)
XMyc vycm vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; quarter unit, 1.3 uA into the Y replica
XMyr vycm vycm gref vss sg13_lv_nmos w=0.87u l=3u ng=1 ; M6 replica at a sixth: Y common mode follows Vgs6 and its body effect
XRyr gref vss vss rppd w=0.5e-6 l=268e-6 b=0 m=1 ; 0.175 V, so the quad gates sit near 0.23 V at zero input
.ends
