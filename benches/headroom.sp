* notch-quad headroom: Vds - Vdsat of every stack over the 9 x 9 DC grid of X and Y, and the balance of the FVF
* nodes' regulators (schematic: reads device operating points, which the renumbered devices of an extracted netlist
* don't keep)
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
vfs fs 0 0
.option reltol=1e-4
.control
set num_threads=1
echo "x y vloadp vloadn tail_a tail_b quad1 quad2 quad3 quad4 vtoi1 vtoi2 vtoi3 vtoi4 m6_1 m6_2 m6_3 m6_4 bal1 bal2 bal3 bal4 sink_p sink_n foll_p foll_n" > margins.dat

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

    * load nodes and Vds - Vdsat of every stack
    let vlp = v(xdut.outp)
    let vln = v(xdut.outn)
    let tail_a = abs(@n.xdut.xcore.xmta.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xmta.nsg13_lv_pmos[vdss]
    let tail_b = abs(@n.xdut.xcore.xmtb.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xmtb.nsg13_lv_pmos[vdss]
    let quad1 = abs(@n.xdut.xcore.xm1.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm1.nsg13_lv_pmos[vdss]
    let quad2 = abs(@n.xdut.xcore.xm2.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm2.nsg13_lv_pmos[vdss]
    let quad3 = abs(@n.xdut.xcore.xm3.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm3.nsg13_lv_pmos[vdss]
    let quad4 = abs(@n.xdut.xcore.xm4.nsg13_lv_pmos[vds]) - @n.xdut.xcore.xm4.nsg13_lv_pmos[vdss]
    let vtoi1 = abs(@n.xdut.xadd.xmv1.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv1.nsg13_lv_pmos[vdss]
    let vtoi2 = abs(@n.xdut.xadd.xmv2.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv2.nsg13_lv_pmos[vdss]
    let vtoi3 = abs(@n.xdut.xadd.xmv3.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv3.nsg13_lv_pmos[vdss]
    let vtoi4 = abs(@n.xdut.xadd.xmv4.nsg13_lv_pmos[vds]) - @n.xdut.xadd.xmv4.nsg13_lv_pmos[vdss]
    let m6_1 = abs(@n.xdut.xadd.xm61.nsg13_lv_nmos[vds]) - @n.xdut.xadd.xm61.nsg13_lv_nmos[vdss]
    let m6_2 = abs(@n.xdut.xadd.xm62.nsg13_lv_nmos[vds]) - @n.xdut.xadd.xm62.nsg13_lv_nmos[vdss]
    let m6_3 = abs(@n.xdut.xadd.xm63.nsg13_lv_nmos[vds]) - @n.xdut.xadd.xm63.nsg13_lv_nmos[vdss]
    let m6_4 = abs(@n.xdut.xadd.xm64.nsg13_lv_nmos[vds]) - @n.xdut.xadd.xm64.nsg13_lv_nmos[vdss]
    let ia = @n.xdut.xadd.xma1.nsg13_lv_nmos[ids]
    let ib = @n.xdut.xadd.xmb1.nsg13_lv_nmos[ids]
    let bal1 = ia/(ia + ib)
    if ib < ia
      let bal1 = ib/(ia + ib)
    end
    let ia = @n.xdut.xadd.xma2.nsg13_lv_nmos[ids]
    let ib = @n.xdut.xadd.xmb2.nsg13_lv_nmos[ids]
    let bal2 = ia/(ia + ib)
    if ib < ia
      let bal2 = ib/(ia + ib)
    end
    let ia = @n.xdut.xadd.xma3.nsg13_lv_nmos[ids]
    let ib = @n.xdut.xadd.xmb3.nsg13_lv_nmos[ids]
    let bal3 = ia/(ia + ib)
    if ib < ia
      let bal3 = ib/(ia + ib)
    end
    let ia = @n.xdut.xadd.xma4.nsg13_lv_nmos[ids]
    let ib = @n.xdut.xadd.xmb4.nsg13_lv_nmos[ids]
    let bal4 = ia/(ia + ib)
    if ib < ia
      let bal4 = ib/(ia + ib)
    end
    let sink_p = abs(@n.xdut.xload.xm1.nsg13_lv_nmos[vds]) - @n.xdut.xload.xm1.nsg13_lv_nmos[vdss]
    let sink_n = abs(@n.xdut.xload.xm2.nsg13_lv_nmos[vds]) - @n.xdut.xload.xm2.nsg13_lv_nmos[vdss]
    let foll_p = abs(@n.xdut.xload.xm20.nsg13_lv_pmos[vds]) - @n.xdut.xload.xm20.nsg13_lv_pmos[vdss]
    let foll_n = abs(@n.xdut.xload.xm21.nsg13_lv_pmos[vds]) - @n.xdut.xload.xm21.nsg13_lv_pmos[vdss]
    echo "$&vxv $&vyv $&vlp $&vln $&tail_a $&tail_b $&quad1 $&quad2 $&quad3 $&quad4 $&vtoi1 $&vtoi2 $&vtoi3 $&vtoi4 $&m6_1 $&m6_2 $&m6_3 $&m6_4 $&bal1 $&bal2 $&bal3 $&bal4 $&sink_p $&sink_n $&foll_p $&foll_n" >> margins.dat
    let iy = iy + 1
  end
  let ix = ix + 1
end

.endc
.end
