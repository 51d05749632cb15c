# Leaf layouts: a Magic Tcl script each, run with the kit's rc file
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# every leaf script under layout/ (the top, notch_quad.tcl, has its own rule)
LAYOUTS := $(sort $(patsubst layout/%.tcl,%,$(filter-out layout/nq_common.tcl,$(wildcard layout/nq_*.tcl))))

.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic does not stop on a script error: the GDS must be new.
# gds_post.py adds the EXTBlock that Magic leaves off its rppd resistors.
build/layout/%.gds: layout/%.tcl layout/nq_common.tcl layout/gds_post.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@! grep -q '^Error' $(@D)/$*.log || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "$@ not written"; exit 1; }
	$(PYTHON) layout/gds_post.py $@ || { rm -f $@; exit 1; }

# Each drawn leaf alone: DRC, LVS, extraction and its row (signoff/<leaf>.toml)
.PHONY: signoff-layout
signoff-layout: netlists layout
	for c in $(LAYOUTS); do signoff run signoff/$$c.toml || exit 1; done
