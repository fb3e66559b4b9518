// ============================================================================
// om_inv_1.v : reference inverter model
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.
// Specify delays are the Liberty tables at 0.2 ns input slew and 0.01 pF load.

`timescale 1ns/1ps
`celldefine
module om_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.1143, 0.1265);
  endspecify
endmodule
`endcelldefine
