# ==============================================================================
# config.mk  -  ORFS configuration of the cycle controller
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = kemram_ctrl
export DESIGN_NICKNAME = kemram_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(ROOT_DIR)/rtl/kemram_ctrl.sv
export VERILOG_DEFINES = -DKEMRAM_KIT_CELLS
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# ORFS clears SDC_FILE before clock tree synthesis, and post_cts.tcl reads it
# again under this name.
export KEMRAM_SDC      = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The stock grid puts TopMetal1 straps 13.6 um in, and a core much narrower
# than 55 um stops pdngen (PDN-0185), so the core is kept sparse.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing is repaired in post_cts.tcl, once the port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl

# Fill goes in after detailed routing. The kit's decap cells are left out
# because, placed that late, they are not known to be clean.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
