# Search logic clocks
current_design cal_search

# Define clocks
# clk_vco is constrained at 50 MHz, above the fastest trim code (about 49.6 MHz at ff_hot).
# The fall counter is clocked by the inverted clock, so both edges are timed.
create_clock -name clk_ref -period 73.746 [get_ports clk_ref]
create_clock -name clk_vco -period 20.0 [get_ports clk_vco]
set_clock_uncertainty 0.25 [all_clocks]

# Separate the clock domains
# The window enters the VCO domain through two-flop synchronisers, and the count sum is
# read in the carrier domain four carrier cycles after the window closes, when the counters
# have stopped. No path between the domains is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_vco]

# Budget the ports
set_input_delay 10.0 -clock clk_ref [get_ports {rst_n freerun}]
set_output_delay 10.0 -clock clk_ref [get_ports {trim[*] hold prech vco_en clk_en cal_done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n freerun}]
set_load 0.01 [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
