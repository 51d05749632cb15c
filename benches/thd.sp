* notch-quad thd: X 1 MHz 400 mVpp differential, Y +150 mV DC, harmonics of vop - von
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/wires.inc
vpd pd 0 0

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
let vd_pp = vecmax(vd) - vecmin(vd)
let vload_max = vecmax(v(xdut.outp))
let t = vecmax(v(xdut.outn))
if t > vload_max
  let vload_max = t
end
echo "thd_vout_pp_mv = $&vd_pp" 
.endc
.end
