.PHONY: logic logic-test

logic: build/logic/trim_decode.v build/netlist/trim_decode.spice

build/logic/trim_decode.v: rtl/trim_decode.sv synth/trim_decode.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/trim_decode.yosys.log -c synth/trim_decode.tcl

build/netlist/trim_decode.spice: build/logic/trim_decode.v scripts/gates_to_spice.tcl
	@mkdir -p $(@D)
	tclsh scripts/gates_to_spice.tcl $< $@

logic-test: logic
	tclsh tests/test_logic.tcl
