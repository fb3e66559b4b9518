# ============================================================================
# om_tmr_top.mk : OpenROAD flow settings of the routed block
# ============================================================================

export DESIGN_NAME          = om_tmr_top
export DESIGN_NICKNAME      = om_tmr_top
export PLATFORM             = omvote
export PLATFORM_DIR         = $(OMVOTE_ROOT)/build/platform/omvote

# The block is written as cells and flattened by Yosys alone (make
# build/rtl/om_tmr_top.v), so no synthesis step can merge a copy. Gate
# cloning is left out so that the voters stay as written. No port is
# buffered: vbn, y and y_n are current-mode nets.
export SYNTH_NETLIST_FILES  = $(OMVOTE_ROOT)/build/rtl/om_tmr_top.v
export VERILOG_FILES        = $(SYNTH_NETLIST_FILES)
export SDC_FILE             = $(OMVOTE_ROOT)/block/om_tmr_top.sdc
export SKIP_GATE_CLONING    = 1
export DONT_BUFFER_PORTS    = 1

# clock tree, reset path and repairs, after the final report
export POST_FINAL_REPORT_TCL   = $(OMVOTE_ROOT)/block/final_reports.tcl

# floorplan, 160 sites by 21 rows: the probe's eleven rows of the voting
# path with ten rows above them for the counter, on the same site and row grid
export DIE_AREA             = 0 0 86.40 106.26
export CORE_AREA            = 4.80 4.62 81.60 101.64

# pins and blocks, placed by the files named here
export IO_CONSTRAINTS       = $(OMVOTE_ROOT)/block/om_tmr_top.pins.tcl
export MACRO_PLACEMENT_TCL  = $(OMVOTE_ROOT)/block/om_tmr_top.macros.tcl
export MACRO_PLACE_HALO     = 0 0

export PLACE_DENSITY        = 0.70
export GPL_TIMING_DRIVEN    = 0
export OR_SEED              = 1
