# ============================================================================
# config.mk   stock flow settings for the counters
# ============================================================================

# ALNAIR_ROOT is set by run.py to the project's root

export DESIGN_NAME      = counters
export DESIGN_NICKNAME  = counters
export PLATFORM         = ihp-sg13g2

export VERILOG_FILES    = $(ALNAIR_ROOT)/rtl/counters.sv
export SDC_FILE         = $(ALNAIR_ROOT)/flow/counters.sdc
export COUNTERS_SDC     = $(ALNAIR_ROOT)/flow/counters.sdc

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ALNAIR_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(ALNAIR_ROOT)/flow/figures.tcl

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty allows a fanout of 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export MAKE_TRACKS   = $(ALNAIR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ALNAIR_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
