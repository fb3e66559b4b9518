// ============================================================================
// om_dfrbp_1.v : D flip-flop with asynchronous reset model
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.
// Specify delays are the Liberty tables at 0.2 ns input slew and 0.01 pF load.
// Timing checks are the middle points of the Liberty constraint tables.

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

  specify
    (posedge CLK => (Q : D)) = (0.6155, 0.6959);
    (posedge CLK => (Q_N : D)) = (0.5719, 0.4774);
    (negedge RESET_B => (Q : 1'b0)) = (0.2218, 0.2218);
    (negedge RESET_B => (Q_N : 1'b1)) = (0.4350, 0.4350);
    $setuphold(posedge CLK, posedge D, 0.1328, 0.0234);
    $setuphold(posedge CLK, negedge D, 0.1484, -0.1250);
    $recrem(posedge RESET_B, posedge CLK, -0.0469, 0.2422);
    $width(posedge CLK, 0.3658);
    $width(negedge CLK, 0.3371);
    $width(negedge RESET_B, 0.2127);
  endspecify
endmodule
`endcelldefine
