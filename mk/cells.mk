# nq_sleep synthesised onto the kit's standard cells, and its SPICE subcircuit for the benches
# WAKE_CYCLES and FAST_CYCLES, and their stamp build/rtl/nq_sleep.params, come from mk/logic.mk.
CELLS_DIR := build/cells
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

# keep on sleep and gclk holds the clock gate as one OR of clk and the sleep state, which abc would otherwise
# fold into the gates around it.
define CELLS_SYNTH
read_liberty -lib $(STDCELL_LIB)
read_slang -G WAKE_CYCLES=$(WAKE_CYCLES) -G FAST_CYCLES=$(FAST_CYCLES) --top nq_sleep $(LOGIC_SRC)
hierarchy -check -top nq_sleep
setattr -set keep 1 w:sleep w:gclk
synth -top nq_sleep -flatten
dfflibmap -liberty $(STDCELL_LIB)
abc -liberty $(STDCELL_LIB)
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
splitnets
opt_clean
check -assert
stat -liberty $(STDCELL_LIB)
write_verilog -noattr -noexpr -nohex -nodec $(CELLS_DIR)/nq_sleep.v.new
endef

# Read back, the written netlist must hold the clock gate of the RTL: pd (the sleep state) from one NAND of
# rst_n and burst, gclk from one OR of clk and pd, every flop clocked by gclk and nothing else on gclk, and no
# latch or library clock gate.
define CELLS_GATE_CHECK
read_verilog $(CELLS_DIR)/nq_sleep.v.new
read_liberty -lib $(STDCELL_LIB)
hierarchy -check -top nq_sleep
select -assert-count 1 w:pd %ci1:+[Y] t:sg13g2_nand2_* %i
select -assert-count 2 w:pd %ci1:+[Y] t:sg13g2_nand2_* %i %ci1:+[A,B] w:rst_n w:burst %u %i
select -assert-count 1 w:gclk %ci1:+[X] t:sg13g2_or2_* %i
select -assert-count 2 w:gclk %ci1:+[X] t:sg13g2_or2_* %i %ci1:+[A,B] w:clk w:pd %u %i
select -assert-min 1 t:sg13g2_df*
select -assert-none t:sg13g2_df* w:gclk %co1:+[CLK] %d
select -assert-none w:gclk %co1 c:* %i t:sg13g2_df* %d
select -assert-none t:sg13g2_dl* t:sg13g2_*gcp* t:sg13g2_sdf* %u %u
endef
export CELLS_SYNTH CELLS_GATE_CHECK

.PHONY: cells burst-cells

cells: $(CELLS_DIR)/nq_sleep_cells.spice

$(CELLS_DIR)/nq_sleep.v: $(LOGIC_SRC) $(LOGIC_RTL_DIR)/nq_sleep.params mk/cells.mk
	@mkdir -p $(@D)
	@test -f $(STDCELL_LIB) || { echo "missing $(STDCELL_LIB)"; exit 1; }
	printf '%s\n' "$$CELLS_SYNTH" >$(CELLS_DIR)/synth.ys
	yosys -q -l $(CELLS_DIR)/synth.log $(CELLS_DIR)/synth.ys
	printf '%s\n' "$$CELLS_GATE_CHECK" >$(CELLS_DIR)/gate_check.ys
	yosys -q -l $(CELLS_DIR)/gate_check.log $(CELLS_DIR)/gate_check.ys
	mv -f $@.new $@

$(CELLS_DIR)/nq_sleep_cells.spice: $(CELLS_DIR)/nq_sleep.v tools/cells_spice.py
	$(PYTHON) tools/cells_spice.py $< --kit-spice $(STDCELL_SPICE) --name nq_sleep_cells -o $@

# One burst run at typical with the controller as kit standard-cell transistors in place of d_cosim: the burst
# bench with logic_cells.inc in its include, in a copy of the configuration that points the burst bench at it.
# With the controller's transistors, KLU stopped on 'timestep too small' at 8.57 us (tt) with ngspice's 10 Newton
# iterations a time point; itl4=50 runs through and leaves the products of the d_cosim run to 0.1 uV.
CELLS_BURST_RUN := $(CELLS_DIR)/burst_cells.sim
burst-cells: all $(CELLS_DIR)/nq_sleep_cells.spice
	sed 's#^\.include \$$ROOT/benches/logic_sleep\.inc$$#.include $$ROOT/benches/logic_cells.inc#' \
	  benches/burst.sp >$(CELLS_DIR)/burst_cells.sp
	grep -q '^\.include \$$ROOT/benches/logic_cells\.inc$$' $(CELLS_DIR)/burst_cells.sp
	! grep -q logic_sleep $(CELLS_DIR)/burst_cells.sp
	sed -e 's#^deck = "benches/burst\.sp"$$#deck = "$(CELLS_DIR)/burst_cells.sp"#' \
	  -e 's#^options = "\(.*\)"$$#options = "\1 itl4=50"#' $(CONFIG) >$(CELLS_DIR)/burst_cells.toml
	grep -q '^deck = "$(CELLS_DIR)/burst_cells\.sp"$$' $(CELLS_DIR)/burst_cells.toml
	grep -q '^options = ".* itl4=50"$$' $(CELLS_DIR)/burst_cells.toml
	rm -rf $(CELLS_BURST_RUN)
	signoff sim $(CELLS_DIR)/burst_cells.toml burst --corner tt --out $(CELLS_BURST_RUN)
