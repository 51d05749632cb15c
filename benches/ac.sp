* notch-quad ac: small-signal X into the 200 fF loads at Y = +200 mV, X = 0
.include $ROOT/benches/fixture.inc

* awake: pd held low by an inverter of kit MOS, as the controller drives it
vpdb pdb 0 {vdd}
xpd pd pdb vdd vss lane_inv
vfsb fsb 0 {vdd}
xfs fs fsb vdd vss lane_inv

* X: ac 1 differential, half in antiphase on each side; Y +200 mV
vxp xpd xcm dc 0 ac 0.5
vxn xnd xcm dc 0 ac 0.5 180
vyp ypd ycm dc 0.1
vyn ynd ycm dc -0.1

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save vop von
op
ac dec 20 1k 2g
let vd = v(vop) - v(von)
wrdata ac.dat vd
* low-frequency gain, V/V of differential X
let gain_lf = mag(vd[0])
let gain_lf_db = db(vd[0])
echo "gain_lf = $&gain_lf"
echo "gain_lf_db = $&gain_lf_db"
.endc
.end
