# Angus lane logic on the ASAP7 stock flow
export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM = asap7

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*_pkg.sv)) $(sort $(filter-out %_pkg.sv,$(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Leave adders to abc, which restructures their carry chains for speed; the kit's
# full-adder cells ripple too slowly for the checker's counters at the slow corner.
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair and timing at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# The logic meets setup at the slow corner by construction, so the repair has no setup
# work and finishes at once.
export SETUP_SLACK_MARGIN = 0

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Keep one free site on each side of every cell. Abutted cells give the pin access
# search large clusters of neighbours, which cost more CPU time than the rest of
# placement and global routing together.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY = 0.70

# global routing
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/route_layers.tcl

# The sign-off reads none of the per-stage metrics or the IR drop report.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# flow hooks
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_word_root.tcl
export NUM_CORES ?= 2
