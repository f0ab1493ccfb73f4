export DESIGN_NAME = trim_decode
export DESIGN_NICKNAME = trim_decode
export PLATFORM = ihp-sg13g2

flow_folder := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(flow_folder)/../rtl/trim_decode.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_folder)/trim_decode.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring needs a core of about 100 um, far more than the decoder's cells.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# tracks, routing and fill
export MAKE_TRACKS = $(flow_folder)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_folder)/fastroute.tcl

# Decap cells inserted as fill after routing are not clean, so the fill is filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner timing report
export POST_FINAL_REPORT_TCL = $(flow_folder)/timing.tcl
