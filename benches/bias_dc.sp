* nq_bias DC: a p-unit mirrored from vbp, and vcmr, with the macro's reference current
* iref comes from the fixture's pMOS mirror (10 uA, 8/2 um devices on a separate supply), so that the pin sits
* where the macro's column reference holds it. vbp carries the gate area of the 72 p-units outside the block
* (32 in the core, 16 in the adders, 24 in the load): a pMOS of that area with drain and source on vdd, about
* 0.4 pF in inversion.
vdd vdd 0 {vdd}
vss vss 0 0
vddr vddr 0 {vdd}
vpd pd 0 0

* column reference
iref_col refd 0 10u
xrefd refd refd vddr vddr sg13_lv_pmos w=8u l=2u ng=1
xrefm irefm refd vddr vddr sg13_lv_pmos w=8u l=2u ng=1
viref irefm iref 0

xdut vdd vss iref pd vbp vbn vbs vbq vcmr vxcm vycm nq_bias

* gate load on vbp
xcbp vdd vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=72

* p-unit copy of vbp into 0.6 V
xpu pu vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
vpu pu 0 0.6

.option reltol=1e-4
.control
set num_threads=1
op
let ipunit_ua = vpu#branch * 1e6
let iref_ua = viref#branch * 1e6
let vcmr_v = v(vcmr)
let vbp_v = v(vbp)
print ipunit_ua iref_ua vcmr_v vbp_v
.endc
.end
