* notch_quad DC: full-scale output of the whole circuit at X = Y = +200 mV, in the lane fixture
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
vfs fs 0 0
.option reltol=1e-4
.control
set num_threads=1
alter vxp dc = 0.1
alter vxn dc = -0.1
alter vyp dc = 0.1
alter vyn dc = -0.1
op
let fs_mv = (v(vop) - v(von)) * 1e3
print fs_mv
.endc
.end
