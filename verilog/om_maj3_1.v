// ============================================================================
// om_maj3_1.v : static majority voter model
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.
// Specify delays are the Liberty tables at 0.2 ns input slew and 0.01 pF load.

`timescale 1ns/1ps
`celldefine
module om_maj3_1 (A, B, C, Y);
  input A, B, C;
  output Y;

  assign Y = ~((A&B)|(A&C)|(B&C));

  specify
    (A => Y) = (0.1637, 0.1915);
    (B => Y) = (0.1461, 0.1638);
    (C => Y) = (0.1497, 0.1764);
  endspecify
endmodule
`endcelldefine
