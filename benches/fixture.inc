* notch-quad bench fixture: supply, reference, lane drivers, loads
.include $ROOT/benches/fixture_macro.inc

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
