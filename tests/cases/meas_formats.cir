* nqmeas input formats from ngspice: grid, loop gain and a settling step
* Run in the folder that should receive the files: ngspice -b meas_formats.cir

* DC grid: vout = 0.01 + 0.05 x - 0.02 y + 4 x y
vx x 0 dc 0
vy y 0 dc 0
bout out 0 v = 0.01 + 0.05*v(x) - 0.02*v(y) + 4*v(x)*v(y)
rout out 0 1meg

* loop gain: 60 dB, poles at 1 kHz and 10 MHz
vin in 0 dc 0 ac 1
g1 0 n1 in 0 1m
r1 n1 0 1meg
c1 n1 0 {1/(2*3.14159265358979*1meg*1k)}
e2 n2 0 n1 0 1
r2 n2 n3 1k
c2 n3 0 {1/(2*3.14159265358979*1k*10meg)}

* settling step: 20 ns time constant, edge at 100 ns
vstep s 0 pwl(0 0 100n 0 100.01n 0.15)
rs s so 20k
cs so 0 1p

.control
set num_threads=1
dc vx -0.2 0.2 0.05 vy -0.2 0.2 0.05
let yd = v(y)
wrdata meas_grid.dat yd v(out)
set wr_singlescale
wrdata meas_grid_single.dat yd v(out)
unset wr_singlescale

ac dec 10 10 10g
wrdata meas_loop.dat v(n3)
set wr_vecnames
wrdata meas_loop_names.dat v(n3)
unset wr_vecnames

tran 2n 1u 0 2n
wrdata meas_step.dat v(so)
.endc
.end
