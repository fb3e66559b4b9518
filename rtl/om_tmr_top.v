// ============================================================================
// om_tmr_top.v : routed block of every omvote cell
// ============================================================================

// The TMR counter and the EDS voting path stand side by side on one clock
// and one reset. The flow takes the flattened netlist of this module
// (build/rtl/om_tmr_top.v), whose instance and net names carry the
// instance name of their part: cnt_reg0_a, path_stage_a, path_cml_a.
module om_tmr_top (clk, reset_b, en, q, q_n, co, d_a, d_b, d_c, vbn, y, y_n, vote_q, err);
  input        clk, reset_b, en, d_a, d_b, d_c, vbn;
  output [3:0] q, q_n;
  output       co, y, y_n, vote_q, err;

  // counter of the row cells
  om_tmr_cnt4 cnt (.clk(clk), .reset_b(reset_b), .en(en), .q(q), .q_n(q_n), .co(co));

  // voting path of the current-mode blocks
  om_cml_path path (.clk(clk), .reset_b(reset_b), .d_a(d_a), .d_b(d_b), .d_c(d_c), .vbn(vbn),
                    .y(y), .y_n(y_n), .q(vote_q), .err(err));
endmodule
