CAL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export CAL_FLOW_DIR

# DESIGN
export DESIGN_NAME = rx_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(CAL_FLOW_DIR)/../rtl/rx_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(CAL_FLOW_DIR)/step_mux.tcl
export SDC_FILE = $(CAL_FLOW_DIR)/rx_cal.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and post_cts.tcl
# sources the SDC again under this name.
export CAL_SDC_FILE = $(CAL_FLOW_DIR)/rx_cal.sdc

# CORNERS
CAL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# The port buffers came out as clkdlybuf4s15_1, whose own GDS breaks licon.8a,
# so the delay buffers are kept out.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAL_FLOW_DIR)/post_cts.tcl

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(CAL_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(CAL_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CAL_FLOW_DIR)/tie_padding.tcl
