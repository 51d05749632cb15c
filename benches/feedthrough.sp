* notch-quad feedthrough: X swept at Y = 0, full scale and offset, load window (one mismatch sample a run)
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc

* awake: pd held low by an inverter of kit MOS, as the controller drives it
vpdb pdb 0 {vdd}
xpd pd pdb vdd vss lane_inv
vfsb fsb 0 {vdd}
xfs fs fsb vdd vss lane_inv
.option reltol=1e-4
.control
set num_threads=1
echo "vloadp vloadn" > ft_loads.dat
let v00 = 0
let vfs = 0

* X sweep at Y = 0, 17 points
let ix = 0
while ix < 17
  let vxv = -0.2 + 0.025*ix
  let hx = vxv/2
  let nhx = -hx
  alter vxp dc = hx
  alter vxn dc = nhx
  op
  let vo = v(vop) - v(von)
  echo "$&vxv $&vo" >> ft_sweep.dat
  echo "$&v(xdut.outp) $&v(xdut.outn)" >> ft_loads.dat
  let ix = ix + 1
end

* full scale, then the zero-input output
alter vxp dc = 0.1
alter vxn dc = -0.1
alter vyp dc = 0.1
alter vyn dc = -0.1
op
let vfs = v(vop) - v(von)
echo "$&v(xdut.outp) $&v(xdut.outn)" >> ft_loads.dat
alter vxp dc = 0
alter vxn dc = 0
alter vyp dc = 0
alter vyn dc = 0
op
let v00 = v(vop) - v(von)
echo "$&vfs $&v00" > ft_fs.dat
let fs_mv = 1000*vfs
echo "ft_fs_mv = $&fs_mv"
.endc
.end
