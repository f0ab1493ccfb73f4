.PHONY: plots characteristics

RUN ?= build/signoff/kulsumref
LABEL ?=

# every plot is doc/NAME.png, drawn by doc/plots/NAME.tcl and NAME.gp from the folder in PLOT_INPUT
SIGNOFF_PLOTS := vref_temperature vref_supply trim_transfer startup buffer_loop untrimmed_spread trimmed_error
MODEL_PLOTS := model_codes model_supply
PLOTS := $(SIGNOFF_PLOTS) $(MODEL_PLOTS)
PLOT_PNGS = $(PLOTS:%=doc/%.png)

$(SIGNOFF_PLOTS:%=doc/%.png): PLOT_INPUT = $(RUN)
$(MODEL_PLOTS:%=doc/%.png): PLOT_INPUT = $(RECORDS)

plots: $(PLOT_PNGS)

# the run folder is no prerequisite, so the plots are always drawn again
.PHONY: $(PLOT_PNGS)
$(PLOT_PNGS): export PLOT_LABEL = $(LABEL)
$(PLOT_PNGS): doc/%.png:
	$(if $(strip $(LABEL)),,$(error LABEL is empty, it must name the run that the plots come from, as in make plots LABEL="signoff run, extracted blocks 1-4, ..."))
	tclsh doc/plots/$*.tcl $(PLOT_INPUT) $@

# the datasheet's table of electrical characteristics from the value table of the run in RUN,
# and its table of trim codes from the ladder as drawn
characteristics: export CHARACTERISTICS_LABEL = $(LABEL)
characteristics: doc/trim_codes.rst
	$(if $(strip $(LABEL)),,$(error LABEL is empty, it must name the run that the table comes from, as in make characteristics LABEL="signoff run, extracted blocks 1-4, ..."))
	tclsh doc/characteristics.tcl $(RUN) "$$CHARACTERISTICS_LABEL" doc/characteristics.rst

doc/trim_codes.rst: doc/trim_codes.tcl trim/ladder_taps.tcl trim/ladder.tcl
	tclsh doc/trim_codes.tcl $@
