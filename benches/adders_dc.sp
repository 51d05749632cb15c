* nq_adders DC: X gain and Y gain of the adders from small differential steps
* The bias lines come as nq_bias makes them: vbp from a diode of four p-units fed 5 uA, vbn from a diode of eight
* n-units fed 10 uA.
* X is centred on a V-to-I replica equal to Mv fed 3.75 uA, Y on 0.55 V. Each gate drives a pMOS of the quad's size
* with its source at 0.8 V. The diodes and the replica run from a separate supply, so that vdd carries the block's
* current alone.
vdd vdd 0 {vdd}
vss vss 0 0
vddr vddr 0 {vdd}
vpd pd 0 0
vfs fs 0 0

* bias lines
ibp vbp 0 5u
xbp vbp vbp vddr vddr sg13_lv_pmos w=4u l=0.5u ng=4
ibn vddr vbn 10u
xbn vbn vbn vss vss sg13_lv_nmos w=16u l=1u ng=8

* inputs: vxp, vxn and vyp, vyn put half of a differential step on each side
ixr xcm 0 3.75u
xxr xcm xcm vddr vddr sg13_lv_pmos w=4u l=1.5u ng=1
vxp xp xcm 0
vxn xn xcm 0
vycm ycm 0 0.55
vyp yp ycm 0
vyn yn ycm 0

xdut vdd vss xp xn yp yn g1 g2 g3 g4 vbp vbn pd fs nq_adders

* quad gates: 7.3/1.4 um pMOS, source and well at 0.8 V, drain at 0.25 V
vqs qs 0 0.8
vqd qd 0 0.25
xq1 qd g1 qs qs sg13_lv_pmos w=7.3u l=1.4u ng=1
xq2 qd g2 qs qs sg13_lv_pmos w=7.3u l=1.4u ng=1
xq3 qd g3 qs qs sg13_lv_pmos w=7.3u l=1.4u ng=1
xq4 qd g4 qs qs sg13_lv_pmos w=7.3u l=1.4u ng=1

.option reltol=1e-4
.control
set num_threads=1
op
set p0 = $curplot
* X steps of +5 mV and -5 mV, then Y steps of the same size
alter vxp dc = 2.5m
alter vxn dc = -2.5m
op
set p1 = $curplot
alter vxp dc = -2.5m
alter vxn dc = 2.5m
op
set p2 = $curplot
alter vxp dc = 0
alter vxn dc = 0
alter vyp dc = 2.5m
alter vyn dc = -2.5m
op
set p3 = $curplot
alter vyp dc = -2.5m
alter vyn dc = 2.5m
op
let a_x = (({$p1}.g1 - {$p1}.g4) - ({$p2}.g1 - {$p2}.g4)) / (({$p1}.xp - {$p1}.xn) - ({$p2}.xp - {$p2}.xn))
let a_x32 = (({$p1}.g2 - {$p1}.g3) - ({$p2}.g2 - {$p2}.g3)) / (({$p1}.xp - {$p1}.xn) - ({$p2}.xp - {$p2}.xn))
let a_y = (({$p3}.g1 - {$p3}.g2) - (g1 - g2)) / (({$p3}.yp - {$p3}.yn) - (yp - yn))
let a_y43 = (({$p3}.g4 - {$p3}.g3) - (g4 - g3)) / (({$p3}.yp - {$p3}.yn) - (yp - yn))
let g1_v = {$p0}.g1
let g2_v = {$p0}.g2
let g3_v = {$p0}.g3
let g4_v = {$p0}.g4
let xcm_v = {$p0}.xcm
let idd_ua = -{$p0}.vdd#branch * 1e6
print a_x a_x32 a_y a_y43 g1_v g2_v g3_v g4_v xcm_v idd_ua
.endc
.end
