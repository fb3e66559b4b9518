// ============================================================================
// om_tielo.v : constant 0 tie cell model
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.

`celldefine
module om_tielo (L_LO);
  output L_LO;

  assign L_LO = 1'b0;
endmodule
`endcelldefine
