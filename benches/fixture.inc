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

* input drivers centred on the macro's own common-mode references, 1 kOhm each
* The E sources sense vxcm and vycm without loading them, as the lane's drivers must.
excm xcm 0 vxcm 0 1
eycm ycm 0 vycm 0 1
rxp xpd xp 1k
rxn xnd xn 1k
ryp ypd yp 1k
ryn ynd yn 1k

* device under test
.include $ROOT/spice/notch_quad.spice
xdut vdd vss iref pd fs xp xn yp yn vop von vxcm vycm notch_quad

* next stage: 200 fF a side
xclp vop vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcln von vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
