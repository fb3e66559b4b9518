// ============================================================================
// om_cmos2cml.v : MCML input stage model
// ============================================================================

// Each output is pulled low only by the pair device on the opposite line, so
// a copy whose two lines are both low gives both outputs high.

`timescale 1ns/1ps
`celldefine
module om_cmos2cml (A, A_N, VBN, Y, Y_N);
  input A, A_N, VBN;
  output Y, Y_N;

  assign Y   = ~A_N;
  assign Y_N = ~A;
endmodule
`endcelldefine
