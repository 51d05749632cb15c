* notch-quad adder loop sweep, shared by adder_loop.sp and adder_fast_loop.sp: fixture, 3 x 3 DC inputs, and at
* each point a voltage and a current injection at the cut gbN of each of the four adders (benches/loop_break.py)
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
