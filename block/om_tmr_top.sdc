# ============================================================================
# om_tmr_top.sdc : clock and port budgets of the routed block
# ============================================================================

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
# vbn, y and y_n meet only the current-mode blocks, whose Liberty has pin
# directions and no arc, so no timed path starts or ends there.
set_input_delay  2.0 -clock clk [get_ports {en reset_b d_a d_b d_c}]
set_output_delay 2.0 -clock clk [get_ports {q[*] q_n[*] co vote_q err}]
set_load 0.01 [get_ports {q[*] q_n[*] co vote_q err}]
set_input_transition 0.2 [get_ports {clk reset_b en d_a d_b d_c}]
