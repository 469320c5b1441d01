PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = araqsel_phase_gen
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/araqsel_phase_gen.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/keep_flops.tcl

# repair corners
# The kit has no views at -20 C or 85 C. At 1.60 V the cold ss view is the
# slower one and the cold ff view at 1.95 V has the least hold slack, so
# those two stand for the slow and fast corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# A core margin of 1 um leaves the grid's edge stripe 0.17 um from the met3
# pins, which breaks met3 spacing, so the margin is 4 um.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
