// ============================================================================
// om_cml_path.v : routed probe of the EDS voting path
// ============================================================================

// Three copies of a register, each with its own input, drive three
// om_cmos2cml, whose outputs go into om_cmlmaj3_eds. The tail bias vbn and
// both voter outputs are pins. The path is written as cells, so that no
// synthesis step can merge the copies or buffer a current-mode net.
//
// The same copies also feed the static reference: om_maj3_1 votes their
// Q_N, and !MAJ of those is MAJ(Q) on q. Beside it, err is high when the
// copies are not unanimous, the flag that starts a scrub. om_maj3_1 is an
// inverting voter, so with one input tied low it is a NAND, with one tied
// high a NOR:
//   and_ab   = !(qn_a | qn_b) = q_a & q_b
//   or_ab    = !(qn_a & qn_b) = q_a | q_b
//   all_one_n = !(and_ab & q_c), all_one = !all_one_n
//   all_zero  = !(or_ab | q_c)
//   flag      = !(all_one | all_zero)
// The configuration that judges this block lists every row cell, and
// signoff's routed check asks the block to use each of them.
module om_cml_path (clk, reset_b, d_a, d_b, d_c, vbn, y, y_n, q, err);
  input  clk, reset_b, d_a, d_b, d_c, vbn;
  output y, y_n, q, err;

  wire q_a, q_b, q_c, qn_a, qn_b, qn_c;
  wire cml_a, cml_b, cml_c, cmln_a, cmln_b, cmln_c;
  wire lo, hi, vote, and_ab, or_ab, all_one_n, all_one, all_zero, flag;

  // copies
  om_dfrbp_1 reg_a (.D(d_a), .CLK(clk), .RESET_B(reset_b), .Q(q_a), .Q_N(qn_a));
  om_dfrbp_1 reg_b (.D(d_b), .CLK(clk), .RESET_B(reset_b), .Q(q_b), .Q_N(qn_b));
  om_dfrbp_1 reg_c (.D(d_c), .CLK(clk), .RESET_B(reset_b), .Q(q_c), .Q_N(qn_c));

  // CMOS to MCML levels
  om_cmos2cml stage_a (.A(q_a), .A_N(qn_a), .VBN(vbn), .Y(cml_a), .Y_N(cmln_a));
  om_cmos2cml stage_b (.A(q_b), .A_N(qn_b), .VBN(vbn), .Y(cml_b), .Y_N(cmln_b));
  om_cmos2cml stage_c (.A(q_c), .A_N(qn_c), .VBN(vbn), .Y(cml_c), .Y_N(cmln_c));

  // MCML vote
  om_cmlmaj3_eds voter (.A(cml_a), .A_N(cmln_a), .B(cml_b), .B_N(cmln_b), .C(cml_c), .C_N(cmln_c),
                        .VBN(vbn), .Y(y), .Y_N(y_n));

  // static vote
  om_maj3_1 vote_s (.A(qn_a), .B(qn_b), .C(qn_c), .Y(vote));
  om_buf_2  out_q  (.A(vote), .X(q));

  // copies not unanimous
  om_tielo  tie_lo   (.L_LO(lo));
  om_tiehi  tie_hi   (.L_HI(hi));
  om_maj3_1 and_a_b  (.A(qn_a), .B(qn_b), .C(hi), .Y(and_ab));
  om_maj3_1 or_a_b   (.A(qn_a), .B(qn_b), .C(lo), .Y(or_ab));
  om_maj3_1 nand_all (.A(and_ab), .B(q_c), .C(lo), .Y(all_one_n));
  om_inv_1  inv_all  (.A(all_one_n), .Y(all_one));
  om_maj3_1 nor_all  (.A(or_ab), .B(q_c), .C(hi), .Y(all_zero));
  om_maj3_1 nor_flag (.A(all_one), .B(all_zero), .C(hi), .Y(flag));
  om_buf_2  out_err  (.A(flag), .X(err));
endmodule
