# ============================================================================
# omvote_flow.mk : OpenROAD flow settings shared by every omvote design
# ============================================================================

# Each design's file sets DESIGN_NAME, SYNTH_NETLIST_FILES, the floorplan
# and PLACE_DENSITY, and reads this file; its SDC, pins and blocks are the
# files of block/ that carry its name.
export DESIGN_NICKNAME      = $(DESIGN_NAME)
export PLATFORM             = omvote
export PLATFORM_DIR         = $(OMVOTE_ROOT)/build/platform/omvote

# The design is written as cells, so synthesis is skipped and no copy can
# be merged. Gate cloning is left out so that the voters stay as written.
# No port is buffered: vbn, y and y_n are current-mode nets.
export VERILOG_FILES        = $(SYNTH_NETLIST_FILES)
export SDC_FILE             = $(OMVOTE_ROOT)/block/$(DESIGN_NAME).sdc
export SKIP_GATE_CLONING    = 1
export DONT_BUFFER_PORTS    = 1

# pins and blocks, placed by the design's own files
export IO_CONSTRAINTS       = $(OMVOTE_ROOT)/block/$(DESIGN_NAME).pins.tcl
export MACRO_PLACEMENT_TCL  = $(OMVOTE_ROOT)/block/$(DESIGN_NAME).macros.tcl
export MACRO_PLACE_HALO     = 0 0

export GPL_TIMING_DRIVEN    = 0
export OR_SEED              = 1
