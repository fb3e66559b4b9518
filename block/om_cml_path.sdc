# ============================================================================
# om_cml_path.sdc : clock and port budgets of the EDS voting path probe
# ============================================================================

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
# vbn, y and y_n meet only the current-mode blocks, which have no Liberty,
# so no timed path starts or ends there.
set_input_delay  2.0 -clock clk [get_ports {d_a d_b d_c reset_b}]
set_output_delay 2.0 -clock clk [get_ports {q err}]
set_load 0.01 [get_ports {q err}]
set_input_transition 0.2 [get_ports {clk d_a d_b d_c reset_b}]
