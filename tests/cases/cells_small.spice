.subckt small_cells a b clk rst_n y q vdd vss
x_1_ b vss y a vdd kit_nand2
x_2_ vdd n_0_ q clk vss hi kit_dff
x_3_ q vss n_0_ y vdd kit_nand2
x_4_ vss vdd hi kit_tie
.ends
