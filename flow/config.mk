FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = lucai_trim
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lucai_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs both ends of the supply and temperature range, not the typical Liberty alone.
# The kit has no 105 C view, so its 100 C view stands for the hot end.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# The port delays follow the built clock tree, so timing is repaired only after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LUCAI_SDC = $(SDC_FILE)

# One thread keeps the run repeatable and within its share of the machine
export NUM_CORES = 1

# ROUTING
# The detailed router reuses the access points that global routing found, which saves about 40 s of a
# 150 s run. The other arguments are the flow's defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -no_pin_access -verbose 1 -drc_report_iter_step 5

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
