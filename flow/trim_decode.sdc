current_design trim_decode

# The trim pins are static and the buffer settles in microseconds, so 20 ns from pin to select is ample.
set clk_period 20.0
create_clock -name trim_clock -period $clk_period

set_input_delay 0 -clock trim_clock [get_ports {trim_en trim[*]}]
set_output_delay 0 -clock trim_clock [get_ports {sel_coarse[*] sel_coarse_n[*] sel_fine[*] sel_fine_n[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
