* nq_core DC: tail current, quad currents and differential transconductance at the quiescent gate level
* vbp comes from a diode of four p-units (1/0.5 um fingers), fed 5 uA as in nq_bias; its supply is separate so
* that vdd carries the core's current alone.
vdd vdd 0 {vdd}
vss vss 0 0
vddr vddr 0 {vdd}
ibp vbp 0 5u
xmpd vbp vbp vddr vddr sg13_lv_pmos w=4u l=0.5u ng=4
vpd pd 0 0

* gates at 0.2 V; vdp moves the outp gates (g1, g3), vdn the outn gates (g2, g4)
.param vg=0.2
vg vgc 0 {vg}
vdp vgp vgc 0
vdn vgn vgc 0
vg1 g1 vgp 0
vg3 g3 vgp 0
vg2 g2 vgn 0
vg4 g4 vgn 0

xdut vdd vss g1 g2 g3 g4 outp outn vbp pd nq_core

* loads: 12.5 kOhm a side, through ammeters, so the outputs sit near the circuit's 0.25 V
vmp outp lp 0
vmn outn ln 0
rlp lp vss 12.5k
rln ln vss 12.5k

.option reltol=1e-4
.control
set num_threads=1
op
set p0 = $curplot
* outn gates 1 mV above the outp gates, then 1 mV below
alter vdp dc = -0.5m
alter vdn dc = 0.5m
op
set p1 = $curplot
alter vdp dc = 0.5m
alter vdn dc = -0.5m
op
let itail_ua = -{$p0}.vdd#branch * 1e6
let ioutp_ua = {$p0}.vmp#branch * 1e6
let ioutn_ua = {$p0}.vmn#branch * 1e6
let gm_ua_per_mv = (({$p1}.vmp#branch - {$p1}.vmn#branch) - (vmp#branch - vmn#branch)) / 2 * 1e6
print itail_ua ioutp_ua ioutn_ua gm_ua_per_mv
.endc
.end
