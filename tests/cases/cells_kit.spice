* A kit's standard-cell SPICE in small: pin orders that no guess would give, a continuation line and a parameter.
.subckt kit_nand2 B VSS Y A VDD
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.SUBCKT kit_dff VDD D
+ Q CLK VSS RESET_B wmin=0.42u
.ends
.subckt kit_tie VSS VDD L_HI
.ends
