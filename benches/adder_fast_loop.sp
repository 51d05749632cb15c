* notch-quad adder_fast_loop: the FVF's own loop through Cl, by double injection at each Mf's gate, 3 x 3 input points
* Run by benches/loop_break.py, which cuts each Mf gate from gf (return side) onto gb (forward side) and adds
* vbrk_gbN gbN gfN and ibrk_gbN 0 gbN, inside nq_adders on the schematic or inside the flat extracted top.
* The regulator is opened at AC: each Ma's gate moves onto haN, fed from f through 1 MH with 1 F to ground, so it
* keeps f's DC level and the regulator its operating point, while the loop left closed through Mf is the fast one
* (f, Cl, gf, Mf, g, M6, back to f), loaded by the regulator's output at gf. That loop is closed through Cl, so its
* gain falls towards zero below about 1 MHz; the script reads each margin after the peak (--from-peak).
*@break nq_adders gb1 XMf1:2 || notch_quad gb1 gates@xadd_gf1
*@break nq_adders gb2 XMf2:2 || notch_quad gb2 gates@xadd_gf2
*@break nq_adders gb3 XMf3:2 || notch_quad gb3 gates@xadd_gf3
*@break nq_adders gb4 XMf4:2 || notch_quad gb4 gates@xadd_gf4
*@hold nq_adders ha1 XMa1:2 || notch_quad ha1 gates@xadd_f1
*@hold nq_adders ha2 XMa2:2 || notch_quad ha2 gates@xadd_f2
*@hold nq_adders ha3 XMa3:2 || notch_quad ha3 gates@xadd_f3
*@hold nq_adders ha4 XMa4:2 || notch_quad ha4 gates@xadd_f4
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
vfs fs 0 0
* rp2 of the load resistors went singular in the first operating point at ss_hot; a 1 TOhm shunt a node fixes it
.option rshunt=1e12
* KLU reports singular matrices at the PSP noise nodes in the repeated operating points at ss_hot; the sparse
* solver does not, and these AC runs are short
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
    set n = "$&np"
    foreach a 1 2 3 4
      set tag = p{$n}a{$a}
      * voltage injection
      * the return side is the forward node less the 1 V injected
      alter @v.xdut.%cut%vbrk_gb{$a}[acmag] = 1
      ac dec 20 10k 20g
      let vfw = v(xdut.%cut%gb{$a})
      let vrt = vfw - 1
      wrdata {$tag}_v.dat vfw vrt
      alter @v.xdut.%cut%vbrk_gb{$a}[acmag] = 0
      * current injection
      alter @i.xdut.%cut%ibrk_gb{$a}[acmag] = 1
      ac dec 20 10k 20g
      wrdata {$tag}_i.dat i(v.xdut.%cut%vbrk_gb{$a})
      alter @i.xdut.%cut%ibrk_gb{$a}[acmag] = 0
      echo "{$tag} $&xmv $&ymv $a" >> loops.lst
    end
    let iy = iy + 1
  end
  let ix = ix + 1
end
.endc
.end
