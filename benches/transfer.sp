* notch-quad transfer: 9 x 9 DC grid of X and Y and the load window
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
vfs fs 0 0
.option reltol=1e-4
.control
set num_threads=1
let g_hi = 0
let adder_gain = 0
let follower_gain = 0
echo "x y vloadp vloadn" > loads.dat

* grid, X outer
let ix = 0
while ix < 9
  let iy = 0
  while iy < 9
    let vxv = -0.2 + 0.05*ix
    let vyv = -0.2 + 0.05*iy
    let hx = vxv/2
    let hy = vyv/2
    let nhx = -hx
    let nhy = -hy
    alter vxp dc = hx
    alter vxn dc = nhx
    alter vyp dc = hy
    alter vyn dc = nhy
    op
    let vo = v(vop) - v(von)
    echo "$&vxv $&vyv $&vo" >> grid.dat

    * load nodes
    let vlp = v(xdut.outp)
    let vln = v(xdut.outn)
    echo "$&vxv $&vyv $&vlp $&vln" >> loads.dat
    let iy = iy + 1
  end
  let ix = ix + 1
end

* adder gain at X = 0, Y = +-10 mV
alter vxp dc = 0
alter vxn dc = 0
alter vyp dc = 0.005
alter vyn dc = -0.005
op
let g_hi = v(xdut.g1) - v(xdut.g2)
alter vyp dc = -0.005
alter vyn dc = 0.005
op
let adder_gain = (g_hi - (v(xdut.g1) - v(xdut.g2))) / 0.02

* follower gain at full scale
alter vyp dc = 0.1
alter vyn dc = -0.1
alter vxp dc = 0.1
alter vxn dc = -0.1
op
let follower_gain = (v(vop) - v(von)) / (v(xdut.outp) - v(xdut.outn))
echo "adder_gain = $&adder_gain"
echo "follower_gain = $&follower_gain"
.endc
.end
