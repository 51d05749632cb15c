# Leaf netlists from the xschem schematics
LEAVES := nq_bias nq_adders nq_core nq_load
XSCHEM_HOME := $(CURDIR)/build/xschem_home

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 xschem --rcfile xschem/xschemrc -n -s -q -x --no_x \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "netlist of $< not written"; exit 1; }
	@! grep -qi "error" $@.log || { cat $@.log; exit 1; }

# The whole circuit for the drawn top: the four leaves and the hand-written top in one file
build/netlist/notch_quad.spice: $(LEAVES:%=build/netlist/%.spice) spice/notch_quad.spice
	cat $^ > $@
