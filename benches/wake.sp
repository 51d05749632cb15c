* notch-quad wake: pd falls at 100 ns from the settled sleep state, X = Y = +200 mV
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc

* pd through an inverter of kit MOS: pdb rises at 100 ns, so pd falls with a CMOS edge
vpdb pdb 0 pwl(0 0 100n 0 100.05n {vdd})
xpd pd pdb vdd vss lane_inv
* fs high for the controller's seven fast clocks after the edge
vfsb fsb 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 170n 0 170.05n {vdd})
xfs fs fsb vdd vss lane_inv
cw_fs fs vss 20f
cw_pd pd vss 20f

.control
set num_threads=1
set wr_singlescale
alter vxp dc = 0.1
alter vxn dc = -0.1
alter vyp dc = 0.1
alter vyn dc = -0.1
save vop von pd vdd vxcm vycm xcm ycm xdut.vbp xdut.vbn xdut.vcmr xdut.g1 xdut.g3 xdut.outp xdut.outn
tran 0.1n 1.1u 0 1n
let vd = v(vop) - v(von)
wrdata wake.dat vd
wrdata wake_lines.dat v(pd) v(xdut.vbp) v(xdut.vbn) v(xdut.vcmr) v(xdut.g1) v(xdut.g3) v(xdut.outp) v(xdut.outn) v(vxcm) v(vycm)
let vmid = v(vdd)[0]/2
meas tran pd_fall when v(pd) = $&vmid fall=1
let pd_fall_ns = pd_fall*1e9
echo "pd_fall_ns = $&pd_fall_ns"

* highest load node and output after the edge, and the references' levels asleep
let vmax_load = -1
let vmax_out = -1
let vxcm_sleep = -1
let vycm_sleep = -1
meas tran vmax_outp max v(xdut.outp) from=100n to=1.1u
meas tran vmax_outn max v(xdut.outn) from=100n to=1.1u
meas tran vmax_vop max v(vop) from=100n to=1.1u
meas tran vmax_von max v(von) from=100n to=1.1u
meas tran vxcm_sleep find v(vxcm) at=99n
meas tran vycm_sleep find v(vycm) at=99n
let vmax_load = vmax_outp
if vmax_outn > vmax_load
  let vmax_load = vmax_outn
end
let vmax_out = vmax_vop
if vmax_von > vmax_out
  let vmax_out = vmax_von
end
echo "wake_load_max_v = $&vmax_load"
echo "wake_out_max_v = $&vmax_out"
echo "vxcm_asleep_v = $&vxcm_sleep"
echo "vycm_asleep_v = $&vycm_sleep"
.endc
.end
