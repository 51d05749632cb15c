* nq_load DC: differential resistance to the followers' outputs and the common-mode error
* Each load node is fed by two pMOS of the quad's size (7.3/1.4 um), 10 uA each as in nq_core, mirrored from a
* bench diode of the same size. vbp comes from a diode of four p-units fed 5 uA as in nq_bias; vcmr is a source.
* pd and fs are low: awake, sink-line boost off.
vdd vdd 0 {vdd}
vss vss 0 0
vddr vddr 0 {vdd}
ibp vbp 0 5u
xmpd vbp vbp vddr vddr sg13_lv_pmos w=4u l=0.5u ng=4
vcm vcmr 0 0.25
vpd pd 0 0
vfs fs 0 0

* quad stand-in: diode at 10 uA; vdp moves the outp sources' gates, vdn the outn sources'
iq vgq 0 10u
xmq vgq vgq vddr vddr sg13_lv_pmos w=7.3u l=1.4u ng=1
vdp vgp vgq 0
vdn vgn vgq 0
xmp1 sp vgp vdd vdd sg13_lv_pmos w=7.3u l=1.4u ng=1
xmp2 sp vgp vdd vdd sg13_lv_pmos w=7.3u l=1.4u ng=1
xmn1 sn vgn vdd vdd sg13_lv_pmos w=7.3u l=1.4u ng=1
xmn2 sn vgn vdd vdd sg13_lv_pmos w=7.3u l=1.4u ng=1
vmp sp outp 0
vmn sn outn 0

xdut vdd vss outp outn vop von vbp vcmr pd fs nq_load

.option reltol=1e-4
.control
set num_threads=1
op
set p0 = $curplot
* differential step: the outp sources' gates 4 mV lower (more current), the outn sources' 4 mV higher
alter vdp dc = -4m
alter vdn dc = 4m
op
set p1 = $curplot
alter vdp dc = 4m
alter vdn dc = -4m
op
let iload_ua = ({$p0}.vmp#branch + {$p0}.vmn#branch) / 2 * 1e6
let idiff_step_ua = (({$p1}.vmp#branch - {$p1}.vmn#branch) - (vmp#branch - vmn#branch)) * 1e6
let rdiff_kohm = (({$p1}.vop - {$p1}.von) - (vop - von)) / idiff_step_ua * 1e3
let vcm_err_mv = (({$p0}.outp + {$p0}.outn) / 2 - {$p0}.vcmr) * 1e3
let vcm_err_step_mv = (({$p1}.outp + {$p1}.outn) / 2 - {$p1}.vcmr) * 1e3
print iload_ua idiff_step_ua rdiff_kohm vcm_err_mv vcm_err_step_mv
.endc
.end
