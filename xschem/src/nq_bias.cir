* nq_bias: reference mirror, bias lines, input common-mode references, power-down
* io: vdd vss
* in: iref pd
* out: vbp vbn vcmr vxcm vycm
.subckt nq_bias vdd vss iref pd vbp vbn vcmr vxcm vycm
XMip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd inverter
XMin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd inverter
XMsw iref pdb vbn vss sg13_lv_nmos w=4u l=0.13u ng=1 ; opens the iref path asleep
XMref vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 ; iref diode, 10 uA at 0.5 uA/sq
XMoff vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds vbn low asleep
XMn1 vbp vbn vss vss sg13_lv_nmos w=8u l=2u ng=1 ; 4 uA into the vbp diode
XMpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; vbp diode: one unit, 4 uA
XMup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds vbp at vdd asleep: every pMOS source off
XMcr vcmr vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; half unit, 2 uA into Rcr
XRcr vcmr vss vss rppd w=0.5e-6 l=176e-6 b=0 m=1 ; vcmr 0.22 V, rppd like the loads
XMxr vxcm vxcm vdd vdd sg13_lv_pmos w=0.67u l=1.5u ng=1 ; V-to-I replica at a sixth: X common mode gives 6 uA an adder at every corner
XMxs vxcm vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 1 uA through the X replica
XMyc vycm vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; quarter unit, 1 uA into the Y replica
XMyr vycm vycm gref vss sg13_lv_nmos w=0.87u l=3u ng=1 ; M6 replica at a sixth: Y common mode follows Vgs6 and its body effect
XRyr gref vss vss rppd w=0.5e-6 l=268e-6 b=0 m=1 ; quad gates centred near 0.18 V
.ends
