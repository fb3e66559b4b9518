# ============================================================================
# om_cml_path.mk : OpenROAD flow settings of the EDS voting path probe
# ============================================================================

export DESIGN_NAME          = om_cml_path
export SYNTH_NETLIST_FILES  = $(OMVOTE_ROOT)/rtl/om_cml_path.v

# floorplan, 160 sites by 11 rows, the core on the site grid and the row
# grid of om_tmr_top
export DIE_AREA             = 0 0 86.40 60.06
export CORE_AREA            = 4.80 4.62 81.60 55.44
export PLACE_DENSITY        = 0.90

include $(OMVOTE_ROOT)/block/omvote_flow.mk
