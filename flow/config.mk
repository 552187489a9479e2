# Controller on sky130hd

COUPE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COUPE_SOURCE ?= $(COUPE_ROOT)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = coupe_ctrl
export PLATFORM = sky130hd

# Read every design file through read_slang, without the testbenches
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(COUPE_SOURCE)/rtl/*.sv))
export SDC_FILE = $(COUPE_SOURCE)/flow/coupe_ctrl.sdc

# Repair at both corners
# The kit's Liberty stops at 100 C and has no 1.71 V view. The slow corner is ss at 100 C and
# 1.60 V and the fast corner ff at -40 C and 1.95 V, so 100 to 125 C is not timed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50
export FASTROUTE_TCL = $(COUPE_ROOT)/flow/fastroute.tcl

# Run single-threaded
# Two threads cut the wall time by a fifth but add about 10% of CPU time.
export NUM_CORES = 1
