// ============================================================================
// om_cmlmaj3_bdd.v : MCML majority voter model, BDD tree
// ============================================================================

`timescale 1ns/1ps
`celldefine
module om_cmlmaj3_bdd (A, A_N, B, B_N, C, C_N, VBN, Y, Y_N);
  input A, A_N, B, B_N, C, C_N, VBN;
  output Y, Y_N;

  assign Y   = (A & B) | (A & C) | (B & C);
  assign Y_N = ~Y;
endmodule
`endcelldefine
