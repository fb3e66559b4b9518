# ============================================================================
# om_tmr_top.mk : OpenROAD flow settings of the routed block
# ============================================================================

# The block is flattened by Yosys alone (make build/rtl/om_tmr_top.v).
export DESIGN_NAME          = om_tmr_top
export SYNTH_NETLIST_FILES  = $(OMVOTE_ROOT)/build/rtl/om_tmr_top.v

# clock tree, reset path and repairs, after the final report
export POST_FINAL_REPORT_TCL   = $(OMVOTE_ROOT)/block/final_reports.tcl

# floorplan, 160 sites by 21 rows: the probe's eleven rows of the voting
# path with ten rows above them for the counter, on the same site and row grid
export DIE_AREA             = 0 0 86.40 106.26
export CORE_AREA            = 4.80 4.62 81.60 101.64
export PLACE_DENSITY        = 0.70

include $(OMVOTE_ROOT)/block/omvote_flow.mk
