* notch-quad transfer: 9 x 9 DC grid of X and Y, load window and headroom
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/wires.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
let vload_max = -1
let g_hi = 0
let adder_gain = 0
let follower_gain = 0
let vload_min = 9
let m_tail = 9
let m_quad = 9
let m_m6 = 9
let m_vi = 9
let m_sink = 9
let m_foll = 9
let m_ls = 9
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

    * load window
    foreach node xdut.outp xdut.outn
      let t = v($node)
      if t > vload_max
        let vload_max = t
      end
      if t < vload_min
        let vload_min = t
      end
    end

    * Vds - Vdsat, worst over the grid
    let t = abs(@n.xdut.xcore.xmta.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xmta.nsg13_lv_pmos[vdss]
    if t < m_tail
      let m_tail = t
    end
    let t = abs(@n.xdut.xcore.xm1.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm1.nsg13_lv_pmos[vdss]
    if t < m_quad
      let m_quad = t
    end
    let t = abs(@n.xdut.xcore.xm2.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm2.nsg13_lv_pmos[vdss]
    if t < m_quad
      let m_quad = t
    end
    let t = abs(@n.xdut.xcore.xm3.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm3.nsg13_lv_pmos[vdss]
    if t < m_quad
      let m_quad = t
    end
    let t = abs(@n.xdut.xcore.xm4.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm4.nsg13_lv_pmos[vdss]
    if t < m_quad
      let m_quad = t
    end
    let t = @n.xdut.xadd.xm61.nsg13_lv_nmos[vds] - @n.xdut.xadd.xm61.nsg13_lv_nmos[vdss]
    if t < m_m6
      let m_m6 = t
    end
    let t = @n.xdut.xadd.xm62.nsg13_lv_nmos[vds] - @n.xdut.xadd.xm62.nsg13_lv_nmos[vdss]
    if t < m_m6
      let m_m6 = t
    end
    let t = @n.xdut.xadd.xm63.nsg13_lv_nmos[vds] - @n.xdut.xadd.xm63.nsg13_lv_nmos[vdss]
    if t < m_m6
      let m_m6 = t
    end
    let t = @n.xdut.xadd.xm64.nsg13_lv_nmos[vds] - @n.xdut.xadd.xm64.nsg13_lv_nmos[vdss]
    if t < m_m6
      let m_m6 = t
    end
    let t = abs(@n.xdut.xadd.xmv1.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv1.nsg13_lv_pmos[vdss]
    if t < m_vi
      let m_vi = t
    end
    let t = abs(@n.xdut.xadd.xmv2.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv2.nsg13_lv_pmos[vdss]
    if t < m_vi
      let m_vi = t
    end
    let t = abs(@n.xdut.xadd.xmv3.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv3.nsg13_lv_pmos[vdss]
    if t < m_vi
      let m_vi = t
    end
    let t = abs(@n.xdut.xadd.xmv4.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv4.nsg13_lv_pmos[vdss]
    if t < m_vi
      let m_vi = t
    end
    let t = @n.xdut.xadd.xms1.nsg13_lv_nmos[vds] - @n.xdut.xadd.xms1.nsg13_lv_nmos[vdss]
    if t < m_ls
      let m_ls = t
    end
    let t = @n.xdut.xadd.xms3.nsg13_lv_nmos[vds] - @n.xdut.xadd.xms3.nsg13_lv_nmos[vdss]
    if t < m_ls
      let m_ls = t
    end
    let t = @n.xdut.xload.xm1.nsg13_lv_nmos[vds] - @n.xdut.xload.xm1.nsg13_lv_nmos[vdss]
    if t < m_sink
      let m_sink = t
    end
    let t = @n.xdut.xload.xm2.nsg13_lv_nmos[vds] - @n.xdut.xload.xm2.nsg13_lv_nmos[vdss]
    if t < m_sink
      let m_sink = t
    end
    let t = abs(@n.xdut.xload.xm20.nsg13_lv_pmos[vds]) - @n.xdut.xload.xm20.nsg13_lv_pmos[vdss]
    if t < m_foll
      let m_foll = t
    end
    let t = abs(@n.xdut.xload.xm21.nsg13_lv_pmos[vds]) - @n.xdut.xload.xm21.nsg13_lv_pmos[vdss]
    if t < m_foll
      let m_foll = t
    end
    let iy = iy + 1
  end
  let ix = ix + 1
end
echo "vload_max_v = $&vload_max"
echo "vload_min_v = $&vload_min"
echo "tail_margin_v = $&m_tail"
echo "quad_margin_v = $&m_quad"
echo "m6_margin_v = $&m_m6"
echo "vtoi_margin_v = $&m_vi"
echo "shift_sink_margin_v = $&m_ls"
echo "sink_margin_v = $&m_sink"
echo "follower_margin_v = $&m_foll"

* adder and follower gains at X = 0, Y = +-10 mV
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
