// ============================================================================
// om_tap.v : well and substrate tie, no logic
// ============================================================================
// Written by omvote.char.verilog from lib/omvote_typ_3p30V_25C.lib.

`celldefine
module om_tap ();
endmodule
`endcelldefine
