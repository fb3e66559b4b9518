// ============================================================================
// om_buf_2.v : buffer of drive 2 model
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.
// Specify delays are the Liberty tables at 0.2 ns input slew and 0.01 pF load.

`timescale 1ns/1ps
`celldefine
module om_buf_2 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.1621, 0.1707);
  endspecify
endmodule
`endcelldefine
