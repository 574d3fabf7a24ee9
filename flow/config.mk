# ----------------------------------------------------------------------
# config.mk
# Stock ORFS design configuration of the sequencer
# ----------------------------------------------------------------------
FLOW_DIR                      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB                       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
export DESIGN_NAME            = sequencer
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/sequencer.sdc

# CTS leaves SDC_FILE unset, so the post-tree hook finds the SDC by this name.
export SEQUENCER_SDC          = $(SDC_FILE)

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES              = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------
# Routing and finishing
# ----------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, where decap cells are not clean, so
# only fillers are used.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_checks.tcl
