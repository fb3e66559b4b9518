// ============================================================================
// om_tmr_reg4.v : four-bit register of three copies and a voter a bit
// ============================================================================

// Every copy is an instance of its own, so that no synthesis or resizing
// step can merge them. The voter reads each copy's Q_N, and !MAJ of those
// is MAJ(Q); om_inv_1 gives the inverted output.
module om_tmr_reg4 (clk, reset_b, d, q, q_n);
  input        clk, reset_b;
  input  [3:0] d;
  output [3:0] q, q_n;

  wire [3:0] copy_a, copy_b, copy_c;

  // bit 0
  om_dfrbp_1 reg0_a (.D(d[0]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[0]));
  om_dfrbp_1 reg0_b (.D(d[0]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[0]));
  om_dfrbp_1 reg0_c (.D(d[0]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[0]));
  om_maj3_1  vote0  (.A(copy_a[0]), .B(copy_b[0]), .C(copy_c[0]), .Y(q[0]));
  om_inv_1   inv0   (.A(q[0]), .Y(q_n[0]));

  // bit 1
  om_dfrbp_1 reg1_a (.D(d[1]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[1]));
  om_dfrbp_1 reg1_b (.D(d[1]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[1]));
  om_dfrbp_1 reg1_c (.D(d[1]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[1]));
  om_maj3_1  vote1  (.A(copy_a[1]), .B(copy_b[1]), .C(copy_c[1]), .Y(q[1]));
  om_inv_1   inv1   (.A(q[1]), .Y(q_n[1]));

  // bit 2
  om_dfrbp_1 reg2_a (.D(d[2]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[2]));
  om_dfrbp_1 reg2_b (.D(d[2]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[2]));
  om_dfrbp_1 reg2_c (.D(d[2]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[2]));
  om_maj3_1  vote2  (.A(copy_a[2]), .B(copy_b[2]), .C(copy_c[2]), .Y(q[2]));
  om_inv_1   inv2   (.A(q[2]), .Y(q_n[2]));

  // bit 3
  om_dfrbp_1 reg3_a (.D(d[3]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[3]));
  om_dfrbp_1 reg3_b (.D(d[3]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[3]));
  om_dfrbp_1 reg3_c (.D(d[3]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[3]));
  om_maj3_1  vote3  (.A(copy_a[3]), .B(copy_b[3]), .C(copy_c[3]), .Y(q[3]));
  om_inv_1   inv3   (.A(q[3]), .Y(q_n[3]));
endmodule
