* notch-quad bench fixture without its lane drivers: supply, reference, input resistors, loads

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

* 1 kOhm source resistance on every input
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
