* notch-quad bench fixture: supply, reference, input drivers, loads

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vddr vddr 0 {vdd}

* column reference: 10 uA through a pMOS mirror into iref
* 16 um2 devices at L 2 um, so the bench's own mirror error stays near 1%; its supply is separate so that
* vdd carries the macro's current alone.
iref_col refd 0 10u
xrefd refd refd vddr vddr sg13_lv_pmos w=8u l=2u ng=1
xrefm irefm refd vddr vddr sg13_lv_pmos w=8u l=2u ng=1
viref irefm iref 0

* lane drivers: a unity-gain follower of kit MOS a reference, sensing vxcm and vycm with 100 fF on each pin
* The signal sources of each bench sit on top of xcm and ycm, and every input has 1 kOhm. The followers run from
* the bench supply, so vdd carries the macro's current alone.
* 20 uA a follower: its output pole with the inputs' gates and 1 kOhm sits far above the 40 MHz of the X path, and
* its input pair (4/0.5 um) keeps the follower's own offset to a few mV
ild vddr nld 20u
xld nld nld vss vss sg13_lv_nmos w=4u l=1u ng=1
xcpx vxcm vss cap_cmim w=8.2e-6 l=8.2e-6 m=1
xtx tx nld vss vss sg13_lv_nmos w=4u l=1u ng=1
xax mx vxcm tx vss sg13_lv_nmos w=4u l=0.5u ng=1
xbx xcm0 xcm0 tx vss sg13_lv_nmos w=4u l=0.5u ng=1
xmx mx mx vddr vddr sg13_lv_pmos w=4u l=0.5u ng=1
xox xcm0 mx vddr vddr sg13_lv_pmos w=4u l=0.5u ng=1
* dxcm moves the X common mode off vxcm, for the tolerance runs (make xcm-tolerance)
.param dxcm=0
vdxcm xcm xcm0 {dxcm}
xcpy vycm vss cap_cmim w=8.2e-6 l=8.2e-6 m=1
xty ty nld vss vss sg13_lv_nmos w=4u l=1u ng=1
xay my vycm ty vss sg13_lv_nmos w=4u l=0.5u ng=1
xby ycm ycm ty vss sg13_lv_nmos w=4u l=0.5u ng=1
xmy my my vddr vddr sg13_lv_pmos w=4u l=0.5u ng=1
xoy ycm my vddr vddr sg13_lv_pmos w=4u l=0.5u ng=1
rxp xpd xp 1k
rxn xnd xn 1k
ryp ypd yp 1k
ryn ynd yn 1k

* the controller's output stage: an inverter of kit MOS (the sizes of the kit's inverter cell), so that no
* standard cell without a layout sits in the benches
.subckt lane_inv out in vp vn
xp out in vp vp sg13_lv_pmos w=1.12u l=0.13u ng=1
xn out in vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* device under test
.include $ROOT/spice/notch_quad.spice
xdut vdd vss iref pd fs xp xn yp yn vop von vxcm vycm notch_quad

* next stage: 200 fF a side
xclp vop vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcln von vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
