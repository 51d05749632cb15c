* notch-quad supply: active power at X = Y = 0 and at full scale, power-down current, clock running
* nq_sleep runs as kit standard-cell transistors on a supply of its own, vddc, which the power-down current counts.
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/logic_cells.inc

* schedule: burst rises at edge 5, inputs step to X = Y = +200 mV at edge 50, burst falls at edge 95,
* then 150 clocks asleep
.param tclk=10n tb={5n+5*tclk+0.3n} tq={5n+50*tclk+0.3n} tf={5n+95*tclk+0.3n} tr=4n
* averaging windows: 20 clocks at the end of each active phase, 100 clocks from 50 clocks after sleep
* At tt the sleep current still falls by about a fifth from the first half of the window to the second; both
* halves are printed.
.param t0a={tq-20*tclk} t0b={tq} tfa={tf-20*tclk} tfb={tf} tsa={tf+50*tclk} tsb={tf+150*tclk}
.param tstop={tsb+1n}
.csparam vdd_v={vdd} tclk={tclk} tq={tq} tf={tf} t0a={t0a} t0b={t0b} tfa={tfa} tfb={tfb} tsa={tsa} tsb={tsb} tstop={tstop}
vrst rst_n 0 pwl(0 0 25.3n 0 25.35n {vdd})
vburst burst 0 pwl(0 0 {tb} 0 {tb+50p} {vdd} {tf} {vdd} {tf+50p} 0)

* inputs: zero, then +200 mV on X and Y
vxp xpd xcm dc 0 pwl(0 0 {tq} 0 {tq+tr} 0.1)
vxn xnd xcm dc 0 pwl(0 0 {tq} 0 {tq+tr} -0.1)
vyp ypd ycm dc 0 pwl(0 0 {tq} 0 {tq+tr} 0.1)
vyn ynd ycm dc 0 pwl(0 0 {tq} 0 {tq+tr} -0.1)

.option reltol=1e-4
.control
set num_threads=1
save vop von pd ready i(vdd) i(viref) i(vddc) xsl.gclk
tran 1n $&tstop

* a failed meas keeps its old value: every result starts at -1
let t_r = -1
let pd_0 = -1
let pd_f = -1
let pd_s = -1
let gclk_s = -1
meas tran t_r when v(ready)=0.6 rise=1
meas tran pd_0 max v(pd) from=$&t0a to=$&t0b
meas tran pd_f max v(pd) from=$&tfa to=$&tfb
meas tran pd_s min v(pd) from=$&tsa to=$&tsb
if t_r < 0 or t_r > t0a
  echo "supply: ready not up before the first window"
  quit 1
end
if pd_0 > 0.1*vdd_v or pd_f > 0.1*vdd_v or pd_s < 0.9*vdd_v or pd_0 < 0 or pd_f < 0
  echo "supply: pd not low in the active windows or not high in the sleep window"
  quit 1
end

* the gated clock stays high from 2 ns after burst falls to the end, so no flop sees an edge asleep
let tg = tf + 2e-9
meas tran gclk_s min v(xsl.gclk) from=$&tg to=$&tsb
if gclk_s < 0.9*vdd_v
  echo "supply: the controller's gated clock moves while asleep"
  quit 1
end

* supply plus iref current into the macro, and the controller's
let idd = -i(vdd) + i(viref)
let iddc = -i(vddc)
let i_0 = -1
let i_f = -1
let i_s = -1
let i_s1 = -1
let i_s2 = -1
let ic_0 = -1
let ic_f = -1
let ic_s = -1
let ic_s1 = -1
let ic_s2 = -1
let tsm = (tsa + tsb)/2
meas tran i_0 avg idd from=$&t0a to=$&t0b
meas tran i_f avg idd from=$&tfa to=$&tfb
meas tran i_s avg idd from=$&tsa to=$&tsb
meas tran i_s1 avg idd from=$&tsa to=$&tsm
meas tran i_s2 avg idd from=$&tsm to=$&tsb
meas tran ic_0 avg iddc from=$&t0a to=$&t0b
meas tran ic_f avg iddc from=$&tfa to=$&tfb
meas tran ic_s avg iddc from=$&tsa to=$&tsb
meas tran ic_s1 avg iddc from=$&tsa to=$&tsm
meas tran ic_s2 avg iddc from=$&tsm to=$&tsb
if i_0 < 0 or i_f < 0 or i_s < 0 or i_s1 < 0 or i_s2 < 0 or ic_0 < 0 or ic_f < 0 or ic_s < 0 or ic_s1 < 0 or ic_s2 < 0
  echo "supply: an average is missing or negative"
  quit 1
end
* active power counts the macro and its controller; the controller's share is printed beside it
let p_zero = 1e6*vdd_v*(i_0 + ic_0)
let p_fs = 1e6*vdd_v*(i_f + ic_f)
let p_logic = 1e6*vdd_v*ic_f
echo "p_zero p_fs" > supply_power.dat
echo "$&p_zero $&p_fs" >> supply_power.dat
let idd_ua = 1e6*(i_s + ic_s)
let idd_macro_ua = 1e6*i_s
let idd_logic_ua = 1e6*ic_s
let idd_1_ua = 1e6*(i_s1 + ic_s1)
let idd_2_ua = 1e6*(i_s2 + ic_s2)
echo "p_active_zero_uw = $&p_zero"
echo "p_active_fs_uw = $&p_fs"
echo "p_active_logic_uw = $&p_logic"
echo "idd_pd_ua = $&idd_ua"
echo "idd_pd_macro_ua = $&idd_macro_ua"
echo "idd_pd_logic_ua = $&idd_logic_ua"
echo "idd_pd_first_half_ua = $&idd_1_ua"
echo "idd_pd_second_half_ua = $&idd_2_ua"
.endc
.end
