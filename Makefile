SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIG := signoff/kulsumref.toml
LEAVES := ptat_core startup ntat_core sum_trim buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists test typical signoff check crossings clean rules

all: netlists logic layout

netlists: $(NETLISTS)

xschem/sum_trim.sch: xschem/gen_sum_trim.tcl
	tclsh $<

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is incomplete, see $(@D)/$*.xschem.log"; exit 1; }

include mk/logic.mk
include mk/layout.mk
include mk/plots.mk
include mk/model.mk

test: all
	tclsh tests/all.tcl

# whole reference at the typical corner: trim at 27 C, then the settled supply current
typical: all
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) idd --corner tt

# LU.b and wide-line spacing of every drawn block; fails on a violation or a missing layout
rules: layout
	@set -o pipefail; failed=0; \
	for block in $(DRAWN); do \
	    gds=build/layout/$$block.gds; \
	    [ -f $$gds ] || { echo "$$block: no layout in $$gds"; exit 1; }; \
	    echo "$$block"; \
	    tclsh layout/rules.tcl $$gds $$block | tee build/layout/$$block.rules.txt || exit 1; \
	    grep -q '^rule_violations = 0$$' build/layout/$$block.rules.txt || failed=1; \
	done; \
	exit $$failed

signoff: all
	signoff run $(CONFIG)

check: all rules
	tclsh scripts/check.tcl

# corners that the specification allows and CI does not run, recorded in build/crossings/crossings.txt
CROSSINGS_JOBS ?= 2
crossings: all
	tclsh scripts/crossings.tcl $(CROSSINGS_JOBS)

clean:
	rm -rf build
