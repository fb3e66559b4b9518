# ============================================================================
# om_cml_path.mk : OpenROAD flow settings of the EDS voting path probe
# ============================================================================

export DESIGN_NAME          = om_cml_path
export DESIGN_NICKNAME      = om_cml_path
export PLATFORM             = omvote
export PLATFORM_DIR         = $(OMVOTE_ROOT)/build/platform/omvote

# The path is written as cells, so synthesis is skipped and no copy can be
# merged. No port is buffered: vbn, y and y_n are current-mode nets.
export SYNTH_NETLIST_FILES  = $(OMVOTE_ROOT)/rtl/om_cml_path.v
export VERILOG_FILES        = $(SYNTH_NETLIST_FILES)
export SDC_FILE             = $(OMVOTE_ROOT)/block/om_cml_path.sdc
export SKIP_GATE_CLONING    = 1
export DONT_BUFFER_PORTS    = 1

# floorplan, 160 sites by 11 rows, the core on the site grid and the row
# grid of om_tmr_cnt4
export DIE_AREA             = 0 0 86.40 60.06
export CORE_AREA            = 4.80 4.62 81.60 55.44

# pins and blocks, placed by the files named here
export IO_CONSTRAINTS       = $(OMVOTE_ROOT)/block/om_cml_path.pins.tcl
export MACRO_PLACEMENT_TCL  = $(OMVOTE_ROOT)/block/om_cml_path.macros.tcl
export MACRO_PLACE_HALO     = 0 0

export PLACE_DENSITY        = 0.90
export GPL_TIMING_DRIVEN    = 0
export OR_SEED              = 1
