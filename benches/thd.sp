* notch-quad thd: X 1 MHz 400 mVpp differential, Y +150 mV DC, harmonics of vop - von
.include $ROOT/benches/fixture.inc

* awake: pd held low by an inverter of kit MOS, as the controller drives it
vpdb pdb 0 {vdd}
xpd pd pdb vdd vss lane_inv
vfsb fsb 0 {vdd}
xfs fs fsb vdd vss lane_inv

* X sine in antiphase, +-100 mV a side around vxcm; Y +150 mV around vycm
vxp xpd xcm dc 0 sin(0 0.1 1meg 0 0 0)
vxn xnd xcm dc 0 sin(0 -0.1 1meg 0 0 0)
vyp ypd ycm dc 0.075
vyn ynd ycm dc -0.075

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save vop von xdut.outp xdut.outn
* one period of settling, three measured
tran 1n 4u 0 1n
let vd = v(vop) - v(von)
wrdata thd.dat vd
let vout_pp_mv = 1000*(vecmax(vd) - vecmin(vd))
let vload_max = vecmax(v(xdut.outp))
let t = vecmax(v(xdut.outn))
if t > vload_max
  let vload_max = t
end
echo "vout_pp_mv = $&vout_pp_mv"
echo "vload_max_v = $&vload_max"
.endc
.end
