.PHONY: model-fit records

MODEL_CORNERS := tt slow_cold fast_hot slow_hot_fastres fast_hot_lowsupply_slowres
RECORDS := build/records

# MODEL_VIEW=--schematic fits on the schematics, for when the drawn blocks lag a change to their ports
MODEL_VIEW ?=

# the typical fit that the logic bench reads
model-fit: all
	signoff sim $(CONFIG) model --corner tt $(MODEL_VIEW) -j 1 --out build/model
	cp build/model/spec/model/tt/kulsumref_fit.svh model/kulsumref_fit.svh

# model records too long for CI: every code over temperature, and the supply range, at each corner
records: $(MODEL_CORNERS:%=$(RECORDS)/%.done)

$(RECORDS)/%.done: all
	signoff sim $(CONFIG) model --corner $* $(MODEL_VIEW) -j 1 --out $(RECORDS)/$*
	tclsh model/records.tcl $(RECORDS)/$*/spec/model/$*
	touch $@
