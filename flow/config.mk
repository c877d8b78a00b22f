PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = frolc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/frolc_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# The stock flow takes the first -period in the SDC, in ps, as ABC's target.
# That would be TCLK read as 31 ps, so DIV16's period is given instead.
export ABC_CLOCK_PERIOD_IN_PS = 5600

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Timing repair after the tree runs in post_cts.tcl, once the SDC has been
# read again with the tree in place, so that the port delays count from the
# registers' mean clock arrival. The flow has dropped SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export FROLC_SDC = $(PROJECT_DIR)/flow/constraint.sdc
