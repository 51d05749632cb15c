* notch-quad cmfb_loop: load common-mode loop gain by double injection at the sink gates, 3 x 3 input points
* Run by benches/loop_break.py, which cuts the gates of both sinks M1 and M2 from vsink (return side) onto sb
* (forward side) and adds vbrk_sb sb vsink and ibrk_sb 0 sb, inside nq_load on the schematic or inside the flat
* extracted top.
*@break nq_load sb XM1:2 XM2:2 || notch_quad sb gates@xload_vsink
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
vfs fs 0 0
* the load resistors' inner nodes went singular in the first operating point at ss_hot; a 1 TOhm shunt a node fixes it
.option rshunt=1e12
* KLU reports singular matrices at the PSP noise nodes in the repeated operating points at ff, 1.08 V, 85 C; the
* sparse solver does not, and these AC runs are short
.option sparse

.control
set num_threads=1
set wr_singlescale
compose span values -0.2 0 0.2
let ix = 0
while ix < 3
  let iy = 0
  while iy < 3
    let hx = span[ix]/2
    let hy = span[iy]/2
    let nhx = -hx
    let nhy = -hy
    alter vxp dc = hx
    alter vxn dc = nhx
    alter vyp dc = hy
    alter vyn dc = nhy
    let xmv = span[ix]*1000
    let ymv = span[iy]*1000
    let np = 3*ix + iy
    set tag = p$&np
    * voltage injection
    * the return side is the forward node less the 1 V injected
    alter @v.xdut.%cut%vbrk_sb[acmag] = 1
    ac dec 20 1k 20g
    let vfw = v(xdut.%cut%sb)
    let vrt = vfw - 1
    wrdata {$tag}_v.dat vfw vrt
    alter @v.xdut.%cut%vbrk_sb[acmag] = 0
    * current injection
    alter @i.xdut.%cut%ibrk_sb[acmag] = 1
    ac dec 20 1k 20g
    wrdata {$tag}_i.dat i(v.xdut.%cut%vbrk_sb)
    alter @i.xdut.%cut%ibrk_sb[acmag] = 0
    echo "{$tag} $&xmv $&ymv 1" >> loops.lst
    let iy = iy + 1
  end
  let ix = ix + 1
end
.endc
.end
