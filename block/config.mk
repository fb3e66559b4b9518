# ============================================================================
# config.mk : OpenROAD flow settings of the TMR register block
# ============================================================================

export DESIGN_NAME          = om_tmr_reg4
export DESIGN_NICKNAME      = om_tmr_reg4
export PLATFORM             = omvote
export PLATFORM_DIR         = $(OMVOTE_ROOT)/build/platform/omvote

# The register is written as cells, so synthesis is skipped and no copy can
# be merged; the library has no buffer, so the clock stays one routed net.
export SYNTH_NETLIST_FILES  = $(OMVOTE_ROOT)/rtl/om_tmr_reg4.v
export VERILOG_FILES        = $(SYNTH_NETLIST_FILES)
export SDC_FILE             = $(OMVOTE_ROOT)/block/om_tmr_reg4.sdc
export PRE_RESIZE_TCL       = $(OMVOTE_ROOT)/block/no_buffer.tcl
export PRE_CTS_TCL          = $(OMVOTE_ROOT)/block/no_buffer.tcl
export REMOVE_ABC_BUFFERS   = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0

# the reset path through a copy's Q_N and the voter, after the final report
export POST_FINAL_REPORT_TCL   = $(OMVOTE_ROOT)/block/reset_path.tcl

# floorplan and placement
export CORE_UTILIZATION     = 45
export CORE_ASPECT_RATIO    = 1
export CORE_MARGIN          = 4.62
export PLACE_DENSITY        = 0.60

export OR_SEED              = 1
