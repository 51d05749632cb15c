* notch-quad burst: ten sleep-and-wake bursts through nq_sleep, settled products against a grid
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/logic_sleep.inc

* Schedule, in clocks (edge k rises at 5 ns + k x 10 ns):
* - grid: the controller wakes the macro at edge 5 and holds it awake over a 5 x 5 grid of X and Y, taken
*   serpentine, nh clocks a point, the first sampled at edge 5 + nw;
* - bursts: ten bursts of nhi clocks awake and nlo asleep, but the last after nlong clocks asleep, long enough for
*   the input references and every floating node to reach their sleep levels; X and Y ramp 20 ns after each burst
*   falls.
* d_cosim serves one analysis only: an op before the transient leaves the controller dead in it, and an op
* after it warns of a spent Icarus run, which voids the run. So the grid is taken in the transient, not from ops.
* Keep nw >= WAKE_CYCLES + 1 and nhi >= WAKE_CYCLES + 2.
.param tclk=10n nw=32 nh=10 nhi=28 nlo=6 nlong=250 tr=4n
.param tb0={5n+5*tclk+0.3n} ke0={5+nw} th={nh*tclk} tgc={5n+ke0*tclk+1n}
.param tgf={5n+(ke0+24*nh+1)*tclk+0.3n} per={(nhi+nlo)*tclk} tq={tgf+20n} dl={(nlong-nlo)*tclk}
.param tstop={tgf+10*per+dl+2n}
.csparam vdd_v={vdd} tclk={tclk} ke0={ke0} nh={nh} tgf={tgf} tstop={tstop}

* controller inputs
vrst rst_n 0 pwl(0 0 25.3n 0 25.35n {vdd})
vburst burst 0 pwl(0 0 {tb0} 0 {tb0+50p} {vdd} {tgf} {vdd} {tgf+50p} 0
+ {tgf+nlo*tclk} 0 {tgf+nlo*tclk+50p} {vdd} {tgf+per} {vdd} {tgf+per+50p} 0
+ {tgf+1*per+nlo*tclk} 0 {tgf+1*per+nlo*tclk+50p} {vdd} {tgf+2*per} {vdd} {tgf+2*per+50p} 0
+ {tgf+2*per+nlo*tclk} 0 {tgf+2*per+nlo*tclk+50p} {vdd} {tgf+3*per} {vdd} {tgf+3*per+50p} 0
+ {tgf+3*per+nlo*tclk} 0 {tgf+3*per+nlo*tclk+50p} {vdd} {tgf+4*per} {vdd} {tgf+4*per+50p} 0
+ {tgf+4*per+nlo*tclk} 0 {tgf+4*per+nlo*tclk+50p} {vdd} {tgf+5*per} {vdd} {tgf+5*per+50p} 0
+ {tgf+5*per+nlo*tclk} 0 {tgf+5*per+nlo*tclk+50p} {vdd} {tgf+6*per} {vdd} {tgf+6*per+50p} 0
+ {tgf+6*per+nlo*tclk} 0 {tgf+6*per+nlo*tclk+50p} {vdd} {tgf+7*per} {vdd} {tgf+7*per+50p} 0
+ {tgf+7*per+nlo*tclk} 0 {tgf+7*per+nlo*tclk+50p} {vdd} {tgf+8*per} {vdd} {tgf+8*per+50p} 0
+ {tgf+8*per+nlo*tclk} 0 {tgf+8*per+nlo*tclk+50p} {vdd} {tgf+9*per} {vdd} {tgf+9*per+50p} 0
+ {tgf+9*per+dl+nlo*tclk} 0 {tgf+9*per+dl+nlo*tclk+50p} {vdd} {tgf+10*per+dl} {vdd} {tgf+10*per+dl+50p} 0)

* X and Y (V, differential): the grid, then the ten bursts (corners and inner points, both changing
* from each burst to the next)
vxs xs 0 dc -0.2 pwl(0 -0.2 {tgc+4*th} -0.2 {tgc+4*th+tr} -0.1 {tgc+9*th} -0.1 {tgc+9*th+tr} 0
+ {tgc+14*th} 0 {tgc+14*th+tr} 0.1 {tgc+19*th} 0.1 {tgc+19*th+tr} 0.2 {tq} 0.2 {tq+tr} -0.1
+ {tq+1*per} -0.1 {tq+1*per+tr} 0.2 {tq+2*per} 0.2 {tq+2*per+tr} -0.2
+ {tq+3*per} -0.2 {tq+3*per+tr} 0.15 {tq+4*per} 0.15 {tq+4*per+tr} -0.2
+ {tq+5*per} -0.2 {tq+5*per+tr} 0.05 {tq+6*per} 0.05 {tq+6*per+tr} 0.2
+ {tq+7*per} 0.2 {tq+7*per+tr} -0.05 {tq+8*per} -0.05 {tq+8*per+tr} 0.1 {tq+9*per} 0.1 {tq+9*per+tr} 0)
vys ys 0 dc -0.2 pwl(0 -0.2 {tgc} -0.2 {tgc+tr} -0.1 {tgc+1*th} -0.1 {tgc+1*th+tr} 0 {tgc+2*th} 0 {tgc+2*th+tr} 0.1
+ {tgc+3*th} 0.1 {tgc+3*th+tr} 0.2 {tgc+5*th} 0.2 {tgc+5*th+tr} 0.1 {tgc+6*th} 0.1 {tgc+6*th+tr} 0
+ {tgc+7*th} 0 {tgc+7*th+tr} -0.1 {tgc+8*th} -0.1 {tgc+8*th+tr} -0.2
+ {tgc+10*th} -0.2 {tgc+10*th+tr} -0.1 {tgc+11*th} -0.1 {tgc+11*th+tr} 0
+ {tgc+12*th} 0 {tgc+12*th+tr} 0.1 {tgc+13*th} 0.1 {tgc+13*th+tr} 0.2
+ {tgc+15*th} 0.2 {tgc+15*th+tr} 0.1 {tgc+16*th} 0.1 {tgc+16*th+tr} 0 {tgc+17*th} 0 {tgc+17*th+tr} -0.1
+ {tgc+18*th} -0.1 {tgc+18*th+tr} -0.2 {tgc+20*th} -0.2 {tgc+20*th+tr} -0.1
+ {tgc+21*th} -0.1 {tgc+21*th+tr} 0 {tgc+22*th} 0 {tgc+22*th+tr} 0.1 {tgc+23*th} 0.1 {tgc+23*th+tr} 0.2
+ {tq} 0.2 {tq+tr} -0.05 {tq+1*per} -0.05 {tq+1*per+tr} 0.2 {tq+2*per} 0.2 {tq+2*per+tr} -0.2
+ {tq+3*per} -0.2 {tq+3*per+tr} -0.1 {tq+4*per} -0.1 {tq+4*per+tr} 0.2
+ {tq+5*per} 0.2 {tq+5*per+tr} 0.15 {tq+6*per} 0.15 {tq+6*per+tr} -0.2
+ {tq+7*per} -0.2 {tq+7*per+tr} 0.1 {tq+8*per} 0.1 {tq+8*per+tr} 0.05
+ {tq+9*per} 0.05 {tq+9*per+tr} -0.15)
exp xpd xcm xs 0 0.5
exn xnd xcm xs 0 -0.5
eyp ypd ycm ys 0 0.5
eyn ynd ycm ys 0 -0.5

.option reltol=1e-4
.control
set num_threads=1
shell rm -f grid.dat samples.dat
let failed = 0
let ready_min = 1000
let ready_max = -1
let drift_max = 0
let gdrift_max = 0
let fs_ref = 0
let vs = vector(10)

save vop von xp xn yp yn clk burst ready pd
tran 1n $&tstop
let vd = v(vop) - v(von)
let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)

* grid, awake from the first sample to the last
* a failed meas keeps its old value: every result starts at -1
let t_r = -1
let t_g0 = -1
let t_g24 = -1
let pd_max = -1
let n0 = ke0 + 1
let n24 = ke0 + 24*nh + 1
meas tran t_r when v(ready)=0.6 rise=1
meas tran t_g0 when v(clk)=0.6 rise=$&n0
meas tran t_g24 when v(clk)=0.6 rise=$&n24
if t_r < 0 or t_g0 < 0 or t_g24 < 0 or t_r > t_g0 or t_g24 > tgf
  echo "grid: ready not up before the first grid point, or the grid outlasts its burst"
  quit 1
end
meas tran pd_max max v(pd) from=$&t_g0 to=$&t_g24
if pd_max < 0 or pd_max > 0.1*vdd_v
  echo "grid: pd not low over the grid"
  quit 1
end
let j = 0
while j < 25
  let n = ke0 + j*nh + 1
  let np = n - 1
  let t_g = -1
  let t_p = -1
  meas tran t_g when v(clk)=0.6 rise=$&n
  meas tran t_p when v(clk)=0.6 rise=$&np
  if t_g < 0 or t_p < 0
    echo "grid point $&j: clock edge not found"
    quit 1
  end
  meas tran g_x find vx at=$&t_g
  meas tran g_y find vy at=$&t_g
  meas tran g_v find vd at=$&t_g
  meas tran g_vp find vd at=$&t_p
  echo "$&g_x $&g_y $&g_v" >> grid.dat
  if j eq 24
    let fs_ref = abs(g_v)
  end
  let drift = abs(g_v - g_vp)
  if drift > gdrift_max
    let gdrift_max = drift
  end
  let j = j + 1
end

* bursts: rise and fall 1 are the grid's
let k = 0
while k < 10
  let n = k + 2
  let t_b = -1
  let t_f = -1
  let t_r = -1
  let t_s = -1
  meas tran t_b when v(burst)=0.6 rise=$&n
  meas tran t_f when v(burst)=0.6 fall=$&n
  meas tran t_r when v(ready)=0.6 rise=$&n
  if t_b < 0 or t_f < 0 or t_r < 0 or t_r < t_b
    echo "burst $&k: burst or ready edge not found"
    quit 1
  end
  * the clock edge after ready, before the burst falls
  meas tran t_s when v(clk)=0.6 rise=1 td=$&t_r
  if t_s < 0 or t_s > t_f
    echo "burst $&k: no clock edge between ready and the end of the burst"
    quit 1
  end
  let t_late = t_f - 1n
  meas tran b_x find vx at=$&t_s
  meas tran b_y find vy at=$&t_s
  meas tran b_v find vd at=$&t_s
  meas tran b_vl find vd at=$&t_late
  echo "$&b_x $&b_y $&b_v" >> samples.dat
  let vs[k] = b_v
  let clocks = floor((t_r - t_b)/tclk + 0.5)
  if clocks < ready_min
    let ready_min = clocks
  end
  if clocks > ready_max
    let ready_max = clocks
  end
  let drift = abs(b_vl - b_v)
  if drift > drift_max
    let drift_max = drift
  end
  let k = k + 1
end

* figures
let k = 0
while k < 10
  let n = k + 1
  let mv = 1000*vs[k]
  echo "burst_{$&n}_mv = $&mv"
  let k = k + 1
end
let drift_pct = 100*drift_max/fs_ref
let gdrift_pct = 100*gdrift_max/fs_ref
echo "ready_clocks = $&ready_max"
echo "ready_clocks_min = $&ready_min"
echo "late_drift_pct = $&drift_pct"
echo "grid_drift_pct = $&gdrift_pct"
.endc
.end
