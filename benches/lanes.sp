* notch-quad lanes: 11 x 11 DC grid of X and Y with the inputs centred on vxcm and vycm (one mismatch sample a run)
.include $ROOT/benches/fixture_centred.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
vfs fs 0 0
.option reltol=1e-4
.control
set num_threads=1
let cm_err = 0
let load_max = 0

* grid, X outer
let ix = 0
while ix < 11
  let iy = 0
  while iy < 11
    let vxv = -0.2 + 0.04*ix
    let vyv = -0.2 + 0.04*iy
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

    * centring of the drivers and the load nodes
    let ex = abs(v(xcm) - v(vxcm))
    let ey = abs(v(ycm) - v(vycm))
    if ex > cm_err
      let cm_err = ex
    end
    if ey > cm_err
      let cm_err = ey
    end
    if v(xdut.outp) > load_max
      let load_max = v(xdut.outp)
    end
    if v(xdut.outn) > load_max
      let load_max = v(xdut.outn)
    end
    let iy = iy + 1
  end
  let ix = ix + 1
end
let cm_err_mv = 1000*cm_err
echo "cm_err_mv = $&cm_err_mv"
echo "lane_vload_max_v = $&load_max"
.endc
.end
