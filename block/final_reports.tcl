# ============================================================================
# final_reports.tcl : clock tree and reset path after the final report
# ============================================================================

# clock tree
report_clock_latency -digits 3 > $::env(REPORTS_DIR)/clock_latency.rpt
report_clock_skew -setup -digits 3 > $::env(REPORTS_DIR)/clock_skew_setup.rpt
report_clock_skew -hold -digits 3 > $::env(REPORTS_DIR)/clock_skew_hold.rpt

# worst hold path
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3 \
  > $::env(REPORTS_DIR)/hold_path.rpt

# reset path
# OpenSTA ends every path at a set or clear pin unless told otherwise, so
# the path from reset_b through the preset arc to Q_N is enabled here, for
# this report only, after the flow's own figures are written. The hook is
# sourced inside a procedure, so the variable is named in the global scope.
set ::sta_preset_clear_arcs_enabled 1
report_checks -from [get_ports reset_b] -to [get_ports {q[0]}] -path_delay max \
  -format full_clock_expanded -fields {slew cap input_pins} -digits 3 \
  > $::env(REPORTS_DIR)/reset_path.rpt
set ::sta_preset_clear_arcs_enabled 0
