* nq_sleep as kit standard-cell transistors, driving the macro's pd and fs through inverters of kit MOS
* Needs the nets clk, rst_n and burst from the deck. Clock edges rise at 5 ns + k x 10 ns;
* launch rst_n and burst 300 ps after a rising edge.
* The subcircuit is synthesised from rtl/nq_sleep.sv onto the kit's cells (make cells); it includes the kit's
* standard-cell SPICE.
.include $ROOT/build/cells/nq_sleep_cells.spice

* lane clock, 100 MHz, 50 ps edges
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* controller and output stage on a supply of their own, vddc, so that what they draw is known
* The kit's inverter cell turns pd and fs into the lane inverters' inputs, as the inverters after d_cosim do.
* vddc rises over the first nanosecond, so the operating point holds the macro awake (pd low), as d_cosim's does:
* the operating point of the extracted macro asleep fails at ss_cold.
vddc vddc 0 pwl(0 0 1n {vdd})
xsl clk rst_n burst pd_c fs_c ready vddc vss nq_sleep_cells
xpdi pdb pd_c vddc vss sg13g2_inv_1
xfsi fsb fs_c vddc vss sg13g2_inv_1

* pd driver and its wire
xpd pd pdb vddc vss lane_inv
xfs fs fsb vddc vss lane_inv
cw_pd pd vss 20f
cw_fs fs vss 20f
