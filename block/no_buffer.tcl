# ============================================================================
# no_buffer.tcl : flow steps that need a buffer cell, in a row without one
# ============================================================================

# The row has no buffer cell yet, so repair_design and clock_tree_synthesis
# stop with RSZ-0022. Both are replaced by a note: nets keep their drivers,
# the clock stays one routed net, and STA times the result as it is.
foreach command {repair_design clock_tree_synthesis} {
  if { [info commands $command] != "" && [info commands omvote_$command] == "" } {
    rename $command omvote_$command
    proc $command {args} [list puts "omvote: $command skipped, the library has no buffer cell"]
  }
}
