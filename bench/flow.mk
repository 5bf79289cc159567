# The byte's logic through the kit's stock flow (ORFS) on ASAP7. bench/flow.py passes the top,
# the sources, the run folder's paths and the thread count; every setting below is fixed.
export PLATFORM        = asap7
export DESIGN_NAME     = $(FLOW_TOP)
export VERILOG_FILES   = $(FLOW_SOURCES)
export SDC_FILE        = $(FLOW_SDC)
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner; placement, the tree and routing repair both corners
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 1333.333

# the budgets follow the tree: repair once the SDC is read again after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(FLOW_BENCH)/flow_post_cts.tcl
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN     = 2
export PLACE_DENSITY   = 0.55
