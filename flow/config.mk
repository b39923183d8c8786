# trim_ctrl on the stock sky130hd platform
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so it gets the path under its own name
export TRIM_CTRL_SDC = $(FLOW_DIR)/trim_ctrl.sdc

# timing corners
# The kit's slow (1.60 V, 100 C) and fast (1.95 V, -40 C) views lie outside
# the driver's 1.71 to 1.89 V and -40 to 85 C on both sides.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
