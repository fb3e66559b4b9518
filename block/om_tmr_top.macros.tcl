# ============================================================================
# om_tmr_top.macros.tcl : blocks of the routed block on the row grid
# ============================================================================

# The voting path stands where the probe om_cml_path places it, on the same
# core origin and rows, so the probe's placement is read with the names
# that flattening gives (path_stage_a for stage_a).
set block_prefix path_
source $::env(OMVOTE_ROOT)/block/om_cml_path.macros.tcl
