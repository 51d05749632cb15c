* nq_sleep in d_cosim, pd driven through a kit inverter
* The dac_bridge drives the inverter with pd inverted in the digital domain; sg13g2_inv_1 drives pd into 20 fF.
.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rst_n released at edge 2; burst rises at edge 5 and falls at edge 40
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 25.3n 0 25.35n {vdd})
vburst burst 0 pwl(0 0 55.3n 0 55.35n {vdd} 405.3n {vdd} 405.35n 0)

* nq_sleep, its bridges and the pd driver
asl_in [clk rst_n burst] [clk_d rst_n_d burst_d] nq_sleep_in
asl [clk_d rst_n_d burst_d] [pd_d fs_d ready_d] nq_sleep_dig
asl_pdb pd_d pdb_d nq_sleep_not
asl_out [pdb_d fs_d ready_d] [pdb fs ready] nq_sleep_out
xpd pd pdb vdd 0 sg13g2_inv_1
cpd pd 0 20f
.model nq_sleep_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model nq_sleep_dig d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/nq_sleep.vvp"] delay=10p)
.model nq_sleep_not d_inverter(rise_delay=10p fall_delay=10p)
.model nq_sleep_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
tran 10p 500n
meas tran t_burst_up1 when v(burst)=0.6 rise=1
meas tran t_burst_dn1 when v(burst)=0.6 fall=1
meas tran t_pd_dn1 when v(pd)=0.6 fall=1
meas tran t_pd_up1 when v(pd)=0.6 cross=last
meas tran t_pd_fall90 when v(pd)=1.08 fall=1
meas tran t_pd_fall10 when v(pd)=0.12 fall=1
meas tran pd_idle find v(pd) at=50n
meas tran pd_active find v(pd) at=300n
meas tran pd_end find v(pd) at=490n
quit
.endc
.end
