// ============================================================================
// om_fill_1.v : one-site filler, no logic
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.

`celldefine
module om_fill_1 ();
endmodule
`endcelldefine
