* nq_sleep in d_cosim driving the macro's pd through an inverter of kit MOS
* Needs the nets clk, rst_n and burst from the deck. Clock edges rise at 5 ns + k x 10 ns;
* launch rst_n and burst 300 ps after a rising edge.

* lane clock, 100 MHz, 50 ps edges
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* controller and bridges
* One input threshold: a band between in_low and in_high gives X, which the counter takes as an edge.
asl_in [clk rst_n burst] [clk_d rst_n_d burst_d] nq_sleep_in
asl [clk_d rst_n_d burst_d] [pd_d fs_d ready_d] nq_sleep_dig
asl_pdb pd_d pdb_d nq_sleep_not
asl_fsb fs_d fsb_d nq_sleep_not
asl_out [pdb_d fsb_d ready_d] [pdb fsb ready] nq_sleep_out
.model nq_sleep_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model nq_sleep_dig d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/nq_sleep.vvp"] delay=10p)
.model nq_sleep_not d_inverter(rise_delay=10p fall_delay=10p)
.model nq_sleep_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* pd driver and its wire
* The inverter has a supply of its own, so the macro's supply current is the vdd source's alone.
vddl vddl 0 {vdd}
xpd pd pdb vddl vss lane_inv
xfs fs fsb vddl vss lane_inv
cw_pd pd vss 20f
cw_fs fs vss 20f
