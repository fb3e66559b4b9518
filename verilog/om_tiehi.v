// ============================================================================
// om_tiehi.v : constant 1 tie cell model
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.

`celldefine
module om_tiehi (L_HI);
  output L_HI;

  assign L_HI = 1'b1;
endmodule
`endcelldefine
