# Leaf layouts: a Magic Tcl script each, run with the kit's rc file
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# every leaf script under layout/ (the top, notch_quad.tcl, has its own rule)
LAYOUTS := $(sort $(patsubst layout/%.tcl,%,$(filter-out layout/nq_common.tcl,$(wildcard layout/nq_*.tcl))))

.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/notch_quad.gds

# Magic does not stop on a script error: the GDS must be new.
# gds_post.py adds the EXTBlock that Magic leaves off its rppd and rhigh resistors, and an rhigh's nSD.
define magic-gds
@mkdir -p $(@D)
rm -f $@
magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$(basename $(@F)).log 2>&1
@! grep -q '^Error' $(@D)/$(basename $(@F)).log || { cat $(@D)/$(basename $(@F)).log; exit 1; }
@test -s $@ || { cat $(@D)/$(basename $(@F)).log; echo "$@ not written"; exit 1; }
$(PYTHON) layout/gds_post.py $@ || { rm -f $@; exit 1; }
endef

build/layout/%.gds: layout/%.tcl layout/nq_common.tcl layout/gds_post.py
	$(magic-gds)

# The whole circuit: the leaves' .mag files as subcells, written with them into one GDS
build/layout/notch_quad.gds: layout/notch_quad.tcl layout/nq_common.tcl layout/gds_post.py \
                             $(LAYOUTS:%=build/layout/%.gds)
	$(magic-gds)

# The project's own measure of LU.b and the wide-metal spacing on every drawn cell. nq_core holds no N+ area
# outside a well, so LU.b has nothing to judge there; the whole circuit, which contains it, is judged in full.
.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py build/layout/nq_core.gds --only wide
	$(PYTHON) layout/rules.py $(filter-out build/layout/nq_core.gds,$(LAYOUTS:%=build/layout/%.gds)) build/layout/notch_quad.gds

# Each drawn leaf alone (signoff/<leaf>.toml), then the whole circuit: DRC, LVS, extraction and their rows
.PHONY: signoff-layout
signoff-layout: netlists layout
	for c in $(LAYOUTS); do signoff run signoff/$$c.toml || exit 1; done
	signoff run signoff/notch_quad_top.toml
