* nq_bias: reference mirror, bias lines, load common-mode and input common-mode references, power-down
* Units: an n-unit is one 2/1 um nMOS finger, a p-unit one 1/0.5 um pMOS finger; every mirror is whole units.
* Currents in brackets are the tt operating point of the schematic at X = Y = 0 (drain current, uA).
* io: vdd vss
* in: iref pd
* out: vbp vbn vbs vbq vcmr vxcm vycm
.subckt nq_bias vdd vss iref pd vbp vbn vbs vbq vcmr vxcm vycm
XMip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd inverter (tt off)
XMin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pd inverter (tt off)
XMsw iref pdb vbc vss sg13_lv_nmos w=2u l=0.5u ng=1 ; iref switch, n side: the pin sits near 0.6 V, so a lone nMOS shuts at ss_cold (tt 5.41 uA)
XMswp iref pd vbc vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; iref switch, p side (tt 4.59 uA)
XMrc vbc vbc vbn vss sg13_lv_nmos w=16u l=1u ng=8 ; cascode diode, 8 n-units, 10 uA: vbc biases the cascodes so every n mirror sees the reference's Vds (tt 10.00 uA)
XMref vbn vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 ; reference diode, 8 n-units, 10 uA: 1.25 uA a unit (tt 10.00 uA)
XMoff vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds vbn low asleep (tt off)
XMoffc vbc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds vbc low asleep (tt off)
XMnc vbp vbc vm1 vss sg13_lv_nmos w=8u l=1u ng=4 ; cascode of Mn1: without it the 0.5 V larger Vds gave 30% more current (tt 5.02 uA)
XMn1 vm1 vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 4 n-units, 5 uA into the vbp diode (tt 5.02 uA)
XMpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; vbp diode, 4 p-units, 5 uA: a p-unit carries 1.25 uA (tt 5.02 uA)
XMup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds vbp at vdd asleep: every pMOS source off (tt off)
XMc1 vgr vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 2 p-units into the edge replica (tt 2.60 uA)
XMt vgr vgr vx vss sg13_lv_nmos w=4u l=2u ng=1 ; edge replica, top: twice the bottom's W/L, both in weak inversion (tt 2.60 uA)
XMb vx vgr vss vss sg13_lv_nmos w=2u l=2u ng=1 ; edge replica, bottom: vx tracks the load sinks' Vdsat plus 35 to 46 mV over the corners (tt 7.36 uA)
XMc2 vcmr vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 ; 3 p-units through Rh (tt 3.96 uA)
XMqc vbq vbc vq1 vss sg13_lv_nmos w=4u l=1u ng=2 ; cascode of Mq1: uncascoded, the copy ran 26 to 40% high (tt 3.05 uA)
XMq1 vq1 vbs vss vss sg13_lv_nmos w=4u l=1u ng=2 ; copy of the vdd-tracking reference, 2 n-units of vbs: twice the current brings vbq down in time on wake (tt 3.05 uA)
XMq2 vbq vbq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; its p diode, 4 p-units: vbq feeds Mq3, half a vbs unit a p-unit (tt 3.05 uA)
XMq3 vcmr vbq vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; 1 p-unit into Rh: a rppd-free share of the drop, which rises with vdd and falling Vtn (tt 0.81 uA)
XRh vcmr vx vss rppd w=0.5e-6 l=41e-6 b=0 m=1 ; about 0.1 V over vx: vcmr is the middle of the load window, 0.26 V at tt
XMvsw rvt pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; vdd-tracking reference switch (tt 1.54 uA)
XRv rvt vbs vss rppd w=0.5e-6 l=1160e-6 b=0 m=1 ; vdd-tracking reference, (vdd - Vgs)/Rv: vcmr's share through Mq3 rises with vdd and falling Vtn
XMvs vbs vbs vss vss sg13_lv_nmos w=2u l=1u ng=1 ; its diode, 1 n-unit (tt 1.54 uA)
XMvoff vbs pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds vbs low asleep (tt off)
XMqup vbq pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds vbq at vdd asleep (tt off)
XMxr vxcm vxcm vdd vdd sg13_lv_pmos w=4u l=1.5u ng=1 ; V-to-I replica, equal to Mv: X centred on it puts 3.75 uA in each Mv (tt 3.76 uA)
XMxsc vxcm vbc vxm vss sg13_lv_nmos w=6u l=1u ng=3 ; cascode of Mxs (tt 3.76 uA)
XMxs vxm vbn vss vss sg13_lv_nmos w=6u l=1u ng=3 ; 3 n-units, 3.75 uA: a full-size replica settles about 30 ns after vbn on wake (tt 3.76 uA)
XMyc vycm vbp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 ; 3 p-units, 3.75 uA into the Y replica (tt 3.86 uA)
XMyr vycm vycm gref vss sg13_lv_nmos w=5.8u l=2.5u ng=1 ; M6 replica, equal to M6: Y centred on it follows Vgs6 and its body effect (tt 3.86 uA)
XRyr gref vss vss rppd w=0.5e-6 l=112e-6 b=0 m=1 ; 0.195 V, so the quad gates sit near 0.19 V at zero input
.ends
