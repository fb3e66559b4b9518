// ============================================================================
// om_dfrbp_1.v : D flip-flop with asynchronous reset, functional model
// ============================================================================
// Written by omvote.char.verilog from its description in omvote/char/cells.py.

`timescale 1ns/1ps
`celldefine
module om_dfrbp_1 (D, CLK, RESET_B, Q, Q_N);
  input D, CLK, RESET_B;
  output Q, Q_N;
  reg state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
  assign Q_N = ~state;
endmodule
`endcelldefine
