// ============================================================================
// om_cml_path_vbn_buffered.v : final netlist with a buffer on the vbn port
// ============================================================================

// A copy of the final netlist that the OpenROAD flow wrote for om_cml_path
// (build/cml_path/results/omvote/om_cml_path/base/6_final.v of 2026-12-20),
// with one change: every VBN pin is moved from the port vbn to net_vbn, which
// an om_buf_2 named input1 drives from vbn, as the flow's port buffering
// would do without DONT_BUFFER_PORTS. tests/test_cml_path.py must find it.

module om_cml_path (clk,
    d_a,
    d_b,
    d_c,
    err,
    q,
    reset_b,
    vbn,
    y,
    y_n);
 input clk;
 input d_a;
 input d_b;
 input d_c;
 output err;
 output q;
 input reset_b;
 input vbn;
 output y;
 output y_n;

 wire all_one;
 wire all_one_n;
 wire all_zero;
 wire and_ab;
 wire cml_a;
 wire cml_b;
 wire cml_c;
 wire cmln_a;
 wire cmln_b;
 wire cmln_c;
 wire flag;
 wire net2;
 wire or_ab;
 wire q_a;
 wire q_b;
 wire q_c;
 wire qn_a;
 wire qn_b;
 wire qn_c;
 wire vote;
 wire net;
 wire net1;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire clknet_0_clk;
 wire net_vbn;
 wire clknet_1_0_0_clk;
 wire clknet_1_1_0_clk;
 wire net7;
 wire net8;
 wire net9;
 wire net10;

 om_maj3_1 and_a_b (.A(net6),
    .B(net8),
    .C(net2),
    .Y(and_ab));
 om_tiehi and_a_b_3 (.L_HI(net2));
 om_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 om_buf_2 clkbuf_1_0_0_clk (.A(clknet_0_clk),
    .X(clknet_1_0_0_clk));
 om_buf_2 clkbuf_1_1_0_clk (.A(clknet_0_clk),
    .X(clknet_1_1_0_clk));
 om_inv_1 clkload0 (.A(clknet_1_1_0_clk));
 om_inv_1 inv_all (.A(all_one_n),
    .Y(all_one));
 om_buf_2 max_cap10 (.A(q_c),
    .X(net9));
 om_buf_2 max_cap6 (.A(qn_b),
    .X(net5));
 om_buf_2 max_cap7 (.A(net10),
    .X(net6));
 om_buf_2 max_cap8 (.A(net6),
    .X(net7));
 om_buf_2 max_cap9 (.A(net5),
    .X(net8));
 om_maj3_1 nand_all (.A(and_ab),
    .B(net9),
    .C(net),
    .Y(all_one_n));
 om_tielo nand_all_1 (.L_LO(net));
 om_maj3_1 nor_all (.A(or_ab),
    .B(net9),
    .C(net3),
    .Y(all_zero));
 om_tiehi nor_all_4 (.L_HI(net3));
 om_maj3_1 nor_flag (.A(all_one),
    .B(all_zero),
    .C(net4),
    .Y(flag));
 om_tiehi nor_flag_5 (.L_HI(net4));
 om_maj3_1 or_a_b (.A(net10),
    .B(qn_b),
    .C(net1),
    .Y(or_ab));
 om_tielo or_a_b_2 (.L_LO(net1));
 om_buf_2 out_err (.A(flag),
    .X(err));
 om_buf_2 out_q (.A(vote),
    .X(q));
 om_dfrbp_1 reg_a (.D(d_a),
    .CLK(clknet_1_1_0_clk),
    .RESET_B(reset_b),
    .Q(q_a),
    .Q_N(qn_a));
 om_dfrbp_1 reg_b (.D(d_b),
    .CLK(clknet_1_0_0_clk),
    .RESET_B(reset_b),
    .Q(q_b),
    .Q_N(qn_b));
 om_dfrbp_1 reg_c (.D(d_c),
    .CLK(clknet_1_0_0_clk),
    .RESET_B(reset_b),
    .Q(q_c),
    .Q_N(qn_c));
 om_cmos2cml stage_a (.A(q_a),
    .A_N(net10),
    .VBN(net_vbn),
    .Y(cml_a),
    .Y_N(cmln_a));
 om_cmos2cml stage_b (.A(q_b),
    .A_N(net5),
    .VBN(net_vbn),
    .Y(cml_b),
    .Y_N(cmln_b));
 om_cmos2cml stage_c (.A(q_c),
    .A_N(qn_c),
    .VBN(net_vbn),
    .Y(cml_c),
    .Y_N(cmln_c));
 om_maj3_1 vote_s (.A(net7),
    .B(net8),
    .C(qn_c),
    .Y(vote));
 om_cmlmaj3_eds voter (.A(cml_a),
    .A_N(cmln_a),
    .B(cml_b),
    .B_N(cmln_b),
    .C(cml_c),
    .C_N(cmln_c),
    .VBN(net_vbn),
    .Y(y),
    .Y_N(y_n));
 om_buf_2 wire11 (.A(qn_a),
    .X(net10));
 om_buf_2 input1 (.A(vbn),
    .X(net_vbn));
endmodule
