# ORFS configuration of the self-test logic on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = insdbl_selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/selftest.sdc
# ORFS unsets SDC_FILE after the floorplan, and the post-CTS hook reads the SDC by this name
export SELFTEST_SDC = $(SDC_FILE)

# abc maps against the fastest clock (clk_out8, 165 MHz)
export ABC_CLOCK_PERIOD_IN_PS = 6060

# Slow and fast corners
export CORNERS = slow fast
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The pins' delays count from the built tree. The hook reads the SDC again once the tree exists and repairs
# timing in place of the stock step after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 next to some cells breaks npc.2 in the GDS, and every legalisation pads it
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_tie.tcl
