# ============================================================================
# om_tmr_cnt4.sdc : clock and port budgets of the TMR counter
# ============================================================================

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set_input_delay  2.0 -clock clk [get_ports {en reset_b}]
set_output_delay 2.0 -clock clk [get_ports {q[*] q_n[*] co}]
set_load 0.01 [all_outputs]
set_input_transition 0.2 [all_inputs]
