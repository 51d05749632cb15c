* flat top with a pMOS quad on g1..g4, drain and source in either order, as an extraction writes them
.subckt top vdd vss g1 g2 g3 g4 vop von
X0 vs vb vdd vdd sg13_lv_pmos w=16u l=0.5u
X1 vs g1 outp vs sg13_lv_pmos w=7.3u l=1.4u
X2 outn g2 vs vs sg13_lv_pmos w=7.3u l=1.4u
X3 outp g3 vs vs sg13_lv_pmos w=7.3u l=1.4u
X4 vs g4 outn vs sg13_lv_pmos w=7.3u l=1.4u
X5 outp vsink vss vss sg13_lv_nmos w=10u l=2u
X6 vss vsink outn vss sg13_lv_nmos w=10u l=2u
X7 outp rp vss rppd l=20.2u w=1u
X8 vss outp vop vop sg13_lv_pmos w=10u l=0.3u
X9 vss outn von von sg13_lv_pmos w=10u l=0.3u
C0 outp vss 1f
.ends top
