# ============================================================================
# om_tmr_reg4.sdc : clock and port budgets of the TMR register block
# ============================================================================

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set_input_delay  2.0 -clock clk [get_ports {d[*] reset_b}]
set_output_delay 2.0 -clock clk [get_ports {q[*] q_n[*]}]
set_load 0.01 [all_outputs]
set_input_transition 0.2 [all_inputs]
