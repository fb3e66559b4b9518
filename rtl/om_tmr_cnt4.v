// ============================================================================
// om_tmr_cnt4.v : four-bit TMR counter of the row cells
// ============================================================================

// Every copy is an instance of its own, so that no resizing step can merge
// them. The voter reads each copy's Q_N, and !MAJ of those is MAJ(Q).
//
// The incrementer is om_maj3_1 throughout. With one input tied low the
// inverting voter is a NAND, with one tied high a NOR, and for carry c and
// voted bit q:
//   nand = !(q & c)        carry out = !nand
//   nor  = !(q | c)        sum       = !(carry out | nor) = q ^ c
// The carry into bit 0 is en and the carry out of bit 3 is co. One om_tielo
// and one om_tiehi are written here; the flow's tie repair gives each load
// a tie cell of its own.
module om_tmr_cnt4 (clk, reset_b, en, q, q_n, co);
  input        clk, reset_b, en;
  output [3:0] q, q_n;
  output       co;

  wire       lo, hi;
  wire [3:0] copy_a, copy_b, copy_c;
  wire [3:0] sum, nand_n, nor_n;
  wire [3:1] carry;

  // constants
  om_tielo tie_lo (.L_LO(lo));
  om_tiehi tie_hi (.L_HI(hi));

  // bit 0
  om_dfrbp_1 reg0_a (.D(sum[0]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[0]));
  om_dfrbp_1 reg0_b (.D(sum[0]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[0]));
  om_dfrbp_1 reg0_c (.D(sum[0]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[0]));
  om_maj3_1  vote0  (.A(copy_a[0]), .B(copy_b[0]), .C(copy_c[0]), .Y(q[0]));
  om_inv_1   inv0   (.A(q[0]), .Y(q_n[0]));
  om_maj3_1  nand0  (.A(q[0]), .B(en), .C(lo), .Y(nand_n[0]));
  om_maj3_1  nor0   (.A(q[0]), .B(en), .C(hi), .Y(nor_n[0]));
  om_inv_1   carry0 (.A(nand_n[0]), .Y(carry[1]));
  om_maj3_1  sum0   (.A(carry[1]), .B(nor_n[0]), .C(hi), .Y(sum[0]));

  // bit 1
  om_dfrbp_1 reg1_a (.D(sum[1]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[1]));
  om_dfrbp_1 reg1_b (.D(sum[1]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[1]));
  om_dfrbp_1 reg1_c (.D(sum[1]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[1]));
  om_maj3_1  vote1  (.A(copy_a[1]), .B(copy_b[1]), .C(copy_c[1]), .Y(q[1]));
  om_inv_1   inv1   (.A(q[1]), .Y(q_n[1]));
  om_maj3_1  nand1  (.A(q[1]), .B(carry[1]), .C(lo), .Y(nand_n[1]));
  om_maj3_1  nor1   (.A(q[1]), .B(carry[1]), .C(hi), .Y(nor_n[1]));
  om_inv_1   carry1 (.A(nand_n[1]), .Y(carry[2]));
  om_maj3_1  sum1   (.A(carry[2]), .B(nor_n[1]), .C(hi), .Y(sum[1]));

  // bit 2
  om_dfrbp_1 reg2_a (.D(sum[2]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[2]));
  om_dfrbp_1 reg2_b (.D(sum[2]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[2]));
  om_dfrbp_1 reg2_c (.D(sum[2]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[2]));
  om_maj3_1  vote2  (.A(copy_a[2]), .B(copy_b[2]), .C(copy_c[2]), .Y(q[2]));
  om_inv_1   inv2   (.A(q[2]), .Y(q_n[2]));
  om_maj3_1  nand2  (.A(q[2]), .B(carry[2]), .C(lo), .Y(nand_n[2]));
  om_maj3_1  nor2   (.A(q[2]), .B(carry[2]), .C(hi), .Y(nor_n[2]));
  om_inv_1   carry2 (.A(nand_n[2]), .Y(carry[3]));
  om_maj3_1  sum2   (.A(carry[3]), .B(nor_n[2]), .C(hi), .Y(sum[2]));

  // bit 3
  om_dfrbp_1 reg3_a (.D(sum[3]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_a[3]));
  om_dfrbp_1 reg3_b (.D(sum[3]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_b[3]));
  om_dfrbp_1 reg3_c (.D(sum[3]), .CLK(clk), .RESET_B(reset_b), .Q(), .Q_N(copy_c[3]));
  om_maj3_1  vote3  (.A(copy_a[3]), .B(copy_b[3]), .C(copy_c[3]), .Y(q[3]));
  om_inv_1   inv3   (.A(q[3]), .Y(q_n[3]));
  om_maj3_1  nand3  (.A(q[3]), .B(carry[3]), .C(lo), .Y(nand_n[3]));
  om_maj3_1  nor3   (.A(q[3]), .B(carry[3]), .C(hi), .Y(nor_n[3]));
  om_inv_1   carry3 (.A(nand_n[3]), .Y(co));
  om_maj3_1  sum3   (.A(co), .B(nor_n[3]), .C(hi), .Y(sum[3]));
endmodule
