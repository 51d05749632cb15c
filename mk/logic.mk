# nq_sleep compiled for d_cosim (Icarus, simulation="ivlng")
WAKE_CYCLES ?= 24
FAST_CYCLES ?= 7
LOGIC_RTL_DIR := build/rtl
LOGIC_SRC := rtl/nq_sleep.sv

.PHONY: rtl
rtl: $(LOGIC_RTL_DIR)/nq_sleep.vvp

# parameter stamp, rewritten only when a value changes
$(LOGIC_RTL_DIR)/nq_sleep.params: FORCE
	@mkdir -p $(@D)
	@printf 'WAKE_CYCLES=%s\nFAST_CYCLES=%s\n' '$(WAKE_CYCLES)' '$(FAST_CYCLES)' >$@.new
	@cmp -s $@.new $@ && rm -f $@.new || mv -f $@.new $@

# Icarus defaults to a 1 s time unit, which the ivlng shim takes as its tick.
$(LOGIC_RTL_DIR)/nq_sleep.vvp: $(LOGIC_SRC) $(LOGIC_RTL_DIR)/nq_sleep.params mk/logic.mk
	@mkdir -p $(@D)
	printf '+timescale+1ps/1ps\n' >$(LOGIC_RTL_DIR)/nq_sleep.cf
	iverilog -g2012 -c $(LOGIC_RTL_DIR)/nq_sleep.cf -s nq_sleep \
	  -Pnq_sleep.WAKE_CYCLES=$(WAKE_CYCLES) -Pnq_sleep.FAST_CYCLES=$(FAST_CYCLES) -o $@ $(LOGIC_SRC)

.PHONY: FORCE
FORCE:

# Self-checking bench and reset test of nq_sleep in Icarus, at the product's and other legal parameters
.PHONY: logic-bench logic-reset
logic-bench:
	$(PYTHON) tools/logic_run.py bench

logic-reset:
	$(PYTHON) tools/logic_run.py reset
