.PHONY: logic logic-test flow

logic: build/logic/trim_decode.v build/netlist/trim_decode.spice

build/logic/trim_decode.v: rtl/trim_decode.sv synth/trim_decode.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/trim_decode.yosys.log -c synth/trim_decode.tcl

build/netlist/trim_decode.spice: build/logic/trim_decode.v synth/trim_decode_spice.tcl
	@mkdir -p $(@D)
	openroad -no_init -no_splash -exit synth/trim_decode_spice.tcl >build/netlist/trim_decode.openroad.log 2>&1 \
	    || { tail -20 build/netlist/trim_decode.openroad.log; exit 1; }

logic-test: logic
	tclsh tests/test_logic.tcl

# trim_decode through the kit's OpenROAD flow, results in build/flow
flow:
	tclsh flow/run.tcl build/flow
