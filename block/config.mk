# ============================================================================
# config.mk : OpenROAD flow settings of the TMR counter block
# ============================================================================

export DESIGN_NAME          = om_tmr_cnt4
export DESIGN_NICKNAME      = om_tmr_cnt4
export PLATFORM             = omvote
export PLATFORM_DIR         = $(OMVOTE_ROOT)/build/platform/omvote

# The counter is written as cells, so synthesis is skipped and no copy can
# be merged. Gate cloning is left out so that the voters stay as written.
export SYNTH_NETLIST_FILES  = $(OMVOTE_ROOT)/rtl/om_tmr_cnt4.v
export VERILOG_FILES        = $(SYNTH_NETLIST_FILES)
export SDC_FILE             = $(OMVOTE_ROOT)/block/om_tmr_cnt4.sdc
export SKIP_GATE_CLONING    = 1

# clock tree, reset path and repairs, after the final report
export POST_FINAL_REPORT_TCL   = $(OMVOTE_ROOT)/block/final_reports.tcl

# floorplan and placement
export CORE_UTILIZATION     = 45
export CORE_ASPECT_RATIO    = 1
export CORE_MARGIN          = 4.62
export PLACE_DENSITY        = 0.60

export OR_SEED              = 1
