# ==========================================================================
# config.mk  Stock OpenROAD flow settings for millrace_ctrl
# ==========================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

export DESIGN_NAME        = millrace_ctrl
export DESIGN_NICKNAME    = millrace_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/millrace_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The post-CTS hook reads the constraints again, and SDC_FILE is unset by then.
export MILLRACE_SDC       = $(FLOW_DIR)/constraint.sdc

# --------------------------------------------------------------------------
# Output folders
# --------------------------------------------------------------------------

# The stock makefile sets these after reading this file, so they are
# overridden to keep every output out of the flow's own tree.
override export WORK_HOME   = $(PROJECT_DIR)/build/flow
override export LOG_DIR     = $(WORK_HOME)/logs
override export OBJECTS_DIR = $(WORK_HOME)/objects
override export REPORTS_DIR = $(WORK_HOME)/reports
override export RESULTS_DIR = $(WORK_HOME)/results
override export NUM_CORES   = 2

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------

# Liberty caps fanout at 8, clock nets included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# --------------------------------------------------------------------------
# Routing and fill
# --------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL      = 1
