FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jesquad_ctl
export DESIGN_NICKNAME = jesquad_ctl
export PLATFORM = sky130hd

# SOURCES AND CONSTRAINTS
export VERILOG_FILES = $(PROJECT_DIR)/rtl/jesquad_ctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)jesquad_ctl.sdc
export JESQUAD_SDC = $(FLOW_DIR)jesquad_ctl.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CORNERS: 1.8 V domain, -10 % hot and +8 % cold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR after the clock tree, with the SDC read again
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
