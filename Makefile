# notch-quad: netlists, logic, benches, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/notch_quad.toml
CORNER ?= tt

include mk/netlist.mk
include mk/logic.mk

.PHONY: all netlists schematics char test signoff ci burst clean

all: netlists rtl

netlists: $(LEAVES:%=build/netlist/%.spice)

# Schematics typed out from their device lists; the .sch files are committed.
schematics: $(patsubst xschem/src/%.cir,xschem/%.sch,$(wildcard xschem/src/*.cir))

xschem/%.sch: xschem/src/%.cir tools/cir2sch.py
	$(PYTHON) tools/cir2sch.py $< $@

build/sch/%.sch: xschem/src/%.cir tools/cir2sch.py
	@mkdir -p $(@D)
	$(PYTHON) tools/cir2sch.py $< $@

char:
	$(PYTHON) char/char_mos.py build/char

test: all
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing: make bench-transfer CORNER=ss_cold
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# The main job: ten sleep-and-wake bursts of the whole circuit at typical
burst: all
	signoff sim $(CONFIG) burst --corner $(CORNER)

signoff: all $(patsubst xschem/src/%.cir,build/sch/%.sch,$(wildcard xschem/src/*.cir))
	signoff run $(CONFIG)

ci: test signoff

clean:
	rm -rf build
