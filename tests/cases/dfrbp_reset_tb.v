// ============================================================================
// dfrbp_reset_tb.v : om_dfrbp_1 model outputs on a reset after a stored 1
// ============================================================================

`timescale 1ns/1ps
module dfrbp_reset_tb;
  reg  d = 1'b1, clk = 1'b0, reset_b = 1'b0;
  wire q, q_n;
  real qn_rise = -1.0;

  om_dfrbp_1 dut (.D(d), .CLK(clk), .RESET_B(reset_b), .Q(q), .Q_N(q_n));

  always @(posedge q_n)
    if ($realtime > 10.0) qn_rise = $realtime;

  initial begin
    #1   reset_b = 1'b1;
    #2   clk = 1'b1;
    #2   clk = 1'b0;
    #4.9 $display("before=%b%b", q, q_n);
    #0.1 reset_b = 1'b0;
    #2   $display("during=%b%b", q, q_n);
    $display("qn_rise=%0.4f", qn_rise);
    $finish;
  end
endmodule
