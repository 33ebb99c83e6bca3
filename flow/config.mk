# Search logic on sky130hd
export DESIGN_NAME = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_search.sv
export SYNTH_HDL_FRONTEND = slang

# Map the logic's clock gates to the kit's gate cell, which the flow's clock gate module
# only instantiates with this define
export VERILOG_DEFINES += -D OPENROAD_CLKGATE
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# The stock tree builds with clkbuf_16 and dummy loads, which drew about half of the
# calibration power on a block of 61 flops. Trees of the smallest buffers go on the two
# roots and on the step clock, whose gate cannot drive its 38 flops alone. The tree builder
# gives every clock it finds three buffers or more however few its sinks, and delay buffers
# to match gated trees to their roots, so the other gated clocks, one to three flops each,
# are left to their gates.
export CTS_ARGS = -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load -no_insertion_delay -clk_nets {clk_ref clk_vco step_clk}
