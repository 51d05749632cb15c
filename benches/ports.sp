* notch-quad ports: impedances and levels at the pins, awake at X = Y = 0, for the datasheet
.include $ROOT/benches/fixture.inc

* awake: pd and fs low through inverters of kit MOS, as the controller drives them
vpdb pdb 0 {vdd}
xpd pd pdb vdd vss lane_inv
vfsb fsb 0 {vdd}
xfs fs fsb vdd vss lane_inv

vxp xpd xcm dc 0 ac 0
vxn xnd xcm dc 0
vyp ypd ycm dc 0 ac 0
vyn ynd ycm dc 0

* test currents into the output and reference pins, off until their run
iop 0 vop dc 0 ac 0
ixcm 0 vxcm dc 0 ac 0
iycm 0 vycm dc 0 ac 0
iiref 0 iref dc 0 ac 0

.option reltol=1e-4
.control
set num_threads=1
save vop von vxcm vycm iref xp yp xpd ypd
op
let vop_dc = v(vop)
let von_dc = v(von)
let iref_dc = v(iref)
let vxcm_dc = v(vxcm)
let vycm_dc = v(vycm)
echo "out_cm_v = $&vop_dc"
echo "out_cm_n_v = $&von_dc"
echo "iref_v = $&iref_dc"
echo "vxcm_v = $&vxcm_dc"
echo "vycm_v = $&vycm_dc"

* each run drives one source; |Z| at 10 kHz, and C from the input current at 1 MHz
alter @iop[acmag] = 1
ac lin 1 10k 10k
let z = mag(v(vop))
echo "zout_ohm = $&z"
alter @iop[acmag] = 0
alter @ixcm[acmag] = 1
ac lin 1 10k 10k
let z = mag(v(vxcm))
echo "zvxcm_ohm = $&z"
alter @ixcm[acmag] = 0
alter @iycm[acmag] = 1
ac lin 1 10k 10k
let z = mag(v(vycm))
echo "zvycm_ohm = $&z"
alter @iycm[acmag] = 0
alter @iiref[acmag] = 1
ac lin 1 10k 10k
let z = mag(v(iref))
echo "ziref_ohm = $&z"
alter @iiref[acmag] = 0
alter @vxp[acmag] = 1
ac lin 1 1meg 1meg
let i_in = (v(xpd) - v(xp)) / 1k
let c = 1e15 * imag(i_in / v(xp)) / (2 * pi * 1e6)
echo "cin_x_ff = $&c"
alter @vxp[acmag] = 0
alter @vyp[acmag] = 1
ac lin 1 1meg 1meg
let i_in = (v(ypd) - v(yp)) / 1k
let c = 1e15 * imag(i_in / v(yp)) / (2 * pi * 1e6)
echo "cin_y_ff = $&c"
.endc
.end
