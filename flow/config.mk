# sar_cal on sky130hd

export DESIGN_NAME = sar_cal
export PLATFORM    = sky130hd

# Locate the repo from this file
REPO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export WORK_HOME     = $(REPO_ROOT)/build/flow
export VERILOG_FILES = $(REPO_ROOT)/rtl/sar_cal.sv
export SDC_FILE      = $(REPO_ROOT)/flow/constraint.sdc

# Synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Timing corners
# The slow and fast Liberty lie outside 1.7 to 1.9 V and 0 to 70 C on both sides,
# so together they bracket the channel.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30

# Hold repair margin (ns)
export HOLD_SLACK_MARGIN = 0.1
