* cmfb_loop: common-mode feedback loop gain of nq_load, phase margin at the 0 dB crossing

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/nq_load.spice
.temp 27
.param vdd=1.2
.option gmin=1e-15 method=gear reltol=1e-4

* supply, bias block and quad stand-ins
vdd vdd 0 {vdd}
xbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
ibias vbp 0 4u
vcmr vcmr 0 0.22
vpd pd 0 0
iquadp vdd outp 24u
iquadn vdd outn 24u
xcquadp outp 0 cap_cmim w=4.4u l=4.4u
xcquadn outn 0 cap_cmim w=4.4u l=4.4u

xload vdd 0 outp outn vop von vbp vcmr pd nq_load
xcloadp vop 0 cap_cmim w=11.5u l=11.5u
xcloadn von 0 cap_cmim w=11.5u l=11.5u

* loop probe
* The loop is not cut. Two AC current injections, one into the sink gate line and one in common mode into both
* load nodes, give the forward and return transfers; T = -(vc1/vg1)(vg2/vc2) is the loop gain of the cut line
* when both paths are one-way, which the sinks and the CMFB pairs are up to their Cgd. Against a cut line
* (general feedback theorem on a copy with the sink gates split off) it reads 1 to 2.5 degrees high.
* To probe the whole circuit, move the three sources and the two node names below.
iprobeg 0 xload.vsink dc 0 ac 1
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

.control
set num_threads=1
op
ac dec 40 1k 10g
let vg1 = v(xload.vsink)
let vc1 = (v(outp) + v(outn))/2
alter @iprobeg[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
ac dec 40 1k 10g
let vg2 = v(xload.vsink)
let vc2 = (v(outp) + v(outn))/2
let t = -(ac1.vc1/ac1.vg1)*(vg2/vc2)
wrdata cmfb_loop.dat t

* first 0 dB crossing, by count
let tmag = mag(t)
let tph = 180/pi*cph(t)
let npts = length(tmag)
let k = 1
let found = 0
repeat 2000
  if found = 0 and k < npts
    if tmag[k] < 1
      let found = k
    end
    let k = k + 1
  end
end
if found = 0
  echo cmfb_loop: no 0 dB crossing
  quit 1
end
let kb = found - 1
let wfrac = (log10(tmag[kb]))/(log10(tmag[kb]) - log10(tmag[found]))
let fc = 10^(log10(frequency[kb]) + wfrac*(log10(frequency[found]) - log10(frequency[kb])))
let phc = tph[kb] + wfrac*(tph[found] - tph[kb])
let pm_deg = 180 + phc
let t0_db = db(tmag[0])
let fc_mhz = real(fc)/1e6
print t0_db fc_mhz pm_deg
.endc
.end
