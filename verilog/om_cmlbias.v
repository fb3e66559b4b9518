// ============================================================================
// om_cmlbias.v : MCML tail bias model, no logic
// ============================================================================

// VBN is an analog bias. The model holds the pins only, so that a netlist
// that instantiates the cell reads in a simulator.

`timescale 1ns/1ps
`celldefine
module om_cmlbias (IREF, VBN);
  input IREF;
  output VBN;
endmodule
`endcelldefine
