* notch-quad bench fixture with lane drivers centred on vxcm and vycm, for DC benches
.include $ROOT/benches/fixture_macro.inc

* lane drivers: a two-stage follower of kit MOS on each reference, 100 fF on each pin
* Its gain puts xcm and ycm within 0.2 mV of vxcm and vycm at every corner (the lanes bench prints it), where the
* single-stage followers of the other benches sit 8 to 22 mV off. The drivers' devices draw no mismatch (mm_ok=0),
* so a sample moves the macro alone. Ideal bias currents: the drivers stand for the lane, not for the macro.
* The pair is wide (8/1 um) so that it conducts at vycm's 0.46 V at ff_hot; the output pMOS is twice the mirror at
* twice its current, so at balance it sits at the mirror's Vsg and leaves no systematic offset.
.subckt lane_centred out in vp vn
itail t vn 10u
x1 d1 out t vn sg13_lv_nmos w=8u l=1u ng=1 mm_ok=0
x2 o1 in t vn sg13_lv_nmos w=8u l=1u ng=1 mm_ok=0
x3 d1 d1 vp vp sg13_lv_pmos w=4u l=1u ng=1 mm_ok=0
x4 o1 d1 vp vp sg13_lv_pmos w=4u l=1u ng=1 mm_ok=0
x5 out o1 vp vp sg13_lv_pmos w=8u l=1u ng=1 mm_ok=0
isink out vn 10u
xcc out o1 cap_cmim w=15e-6 l=15e-6 m=1
.ends
xcpx vxcm vss cap_cmim w=8.2e-6 l=8.2e-6 m=1
xcpy vycm vss cap_cmim w=8.2e-6 l=8.2e-6 m=1
xdx xcm vxcm vddr vss lane_centred
xdy ycm vycm vddr vss lane_centred
