* nq_sleep in d_cosim: smoke bench
* The clock rises at 5 ns + k x 10 ns (edge k). rst_n and burst are launched 300 ps after a rising edge.
* The schedule leaves room for WAKE_CYCLES up to 60.
.param vdd=1.2

* rst_n: released at edge 2, asserted at edge 82, released at edge 88, asserted at edge 160
* burst: rises at edge 5, falls at edge 80, rises at edge 84 (inside reset) and stays high
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 25.3n 0 25.35n {vdd} 825.3n {vdd} 825.35n 0 885.3n 0 885.35n {vdd}
+ 1605.3n {vdd} 1605.35n 0)
vburst burst 0 pwl(0 0 55.3n 0 55.35n {vdd} 805.3n {vdd} 805.35n 0 845.3n 0 845.35n {vdd})

* nq_sleep and its bridges
* One input threshold: an adc_bridge band between in_low and in_high gives X, which the counter takes as an edge.
asl_in [clk rst_n burst] [clk_d rst_n_d burst_d] nq_sleep_in
asl [clk_d rst_n_d burst_d] [pd_d fs_d ready_d] nq_sleep_dig
asl_out [pd_d fs_d ready_d] [pd fs ready] nq_sleep_out
.model nq_sleep_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model nq_sleep_dig d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/nq_sleep.vvp"] delay=10p)
.model nq_sleep_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 10p 1700n
* clock
meas tran t_clk1 when v(clk)=0.6 rise=1
meas tran t_clk2 when v(clk)=0.6 rise=2
* inputs
meas tran t_burst_up1 when v(burst)=0.6 rise=1
meas tran t_burst_dn1 when v(burst)=0.6 fall=1
meas tran t_burst_up2 when v(burst)=0.6 rise=2
meas tran t_rst_up2 when v(rst_n)=0.6 rise=2
meas tran t_rst_dn2 when v(rst_n)=0.6 fall=2
* pd (its first rise is the dac_bridge leaving 0 V at the start)
meas tran t_pd_dn1 when v(pd)=0.6 fall=1
meas tran t_pd_up2 when v(pd)=0.6 rise=2
meas tran t_pd_dn2 when v(pd)=0.6 fall=2
meas tran t_pd_up3 when v(pd)=0.6 rise=3
* fs
meas tran t_fs_up1 when v(fs)=0.6 rise=1
meas tran t_fs_dn1 when v(fs)=0.6 fall=1
meas tran t_fs_up2 when v(fs)=0.6 rise=2
meas tran t_fs_dn2 when v(fs)=0.6 fall=2
* ready
meas tran t_rdy_up1 when v(ready)=0.6 rise=1
meas tran t_rdy_dn1 when v(ready)=0.6 fall=1
meas tran t_rdy_up2 when v(ready)=0.6 rise=2
meas tran t_rdy_dn2 when v(ready)=0.6 fall=2
* levels in reset, idle, burst held through reset, and at the end
meas tran pd_reset find v(pd) at=20n
meas tran fs_reset find v(fs) at=20n
meas tran rdy_reset find v(ready) at=20n
meas tran pd_idle find v(pd) at=50n
meas tran fs_idle find v(fs) at=50n
meas tran rdy_idle find v(ready) at=50n
meas tran pd_held find v(pd) at=870n
meas tran fs_held find v(fs) at=870n
meas tran rdy_held find v(ready) at=870n
meas tran pd_end find v(pd) at=1690n
meas tran fs_end find v(fs) at=1690n
meas tran rdy_end find v(ready) at=1690n
quit
.endc
.end
