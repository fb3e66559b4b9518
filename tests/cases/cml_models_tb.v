// ============================================================================
// cml_models_tb.v : current-mode cell models over their legal inputs
// ============================================================================

`timescale 1ns/1ps
module cml_models_tb;
  reg  a, a_n, b, b_n, c, c_n;
  wire y, y_n, s, s_n;
  integer n, errors;

  om_cmlmaj3_eds voter (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c_n),
                        .VBN(1'bz), .Y(y), .Y_N(y_n));
  om_cmos2cml    stage (.A(a), .A_N(a_n), .VBN(1'bz), .Y(s), .Y_N(s_n));

  initial begin
    errors = 0;

    // eight patterns of the voter
    for (n = 0; n < 8; n = n + 1) begin
      {a, b, c} = n;
      {a_n, b_n, c_n} = ~n;
      #1;
      if (y !== ((a & b) | (a & c) | (b & c)) || y_n !== ~y) begin
        $display("voter wrong at %b%b%b: Y=%b Y_N=%b", a, b, c, y, y_n);
        errors = errors + 1;
      end
    end

    // the stage: both polarities, and both lines low giving both high
    {a, a_n} = 2'b10; #1; if ({s, s_n} !== 2'b10) errors = errors + 1;
    {a, a_n} = 2'b01; #1; if ({s, s_n} !== 2'b01) errors = errors + 1;
    {a, a_n} = 2'b00; #1; if ({s, s_n} !== 2'b11) errors = errors + 1;

    if (errors == 0) $display("PASS");
    else             $display("FAIL %0d", errors);
    $finish;
  end
endmodule
