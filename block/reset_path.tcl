# ============================================================================
# reset_path.tcl : reset path through a copy's Q_N and the voter
# ============================================================================

# OpenSTA ends every path at a set or clear pin unless told otherwise, so
# the path from reset_b through the preset arc to Q_N is enabled here, for
# this report only, after the flow's own figures are written. The hook is
# sourced inside a procedure, so the variable is named in the global scope.
set ::sta_preset_clear_arcs_enabled 1
report_checks -from [get_ports reset_b] -to [get_ports {q[0]}] -path_delay max \
  -format full_clock_expanded -fields {slew cap input_pins} -digits 3 \
  > $::env(REPORTS_DIR)/reset_path.rpt
set ::sta_preset_clear_arcs_enabled 0
