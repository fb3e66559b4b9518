// ============================================================================
// om_tmr_cnt4_tb.v : count, hold and wrap of the TMR counter
// ============================================================================

`timescale 1ns/1ps

module om_tmr_cnt4_tb;
  reg        clk = 1'b0, reset_b = 1'b0, en = 1'b0;
  wire [3:0] q, q_n;
  wire       co;
  reg  [3:0] expected;
  integer    checks = 0, errors = 0, cycle;

  om_tmr_cnt4 dut (.clk(clk), .reset_b(reset_b), .en(en), .q(q), .q_n(q_n), .co(co));

  always #10 clk = ~clk;

  // outputs against the expected count, read in the clock's low half and
  // 5 ns after a change of en, which reaches co through the carry chain
  task check;
    begin
      checks = checks + 1;
      if (q !== expected || q_n !== ~expected || co !== (en && expected == 4'd15)) begin
        errors = errors + 1;
        $display("FAIL at %0t ns: en %b, q %b, q_n %b, co %b, expected q %b", $time, en, q, q_n, co, expected);
      end
    end
  endtask

  initial begin
    // reset, then hold with en low
    expected = 4'd0;
    repeat (2) @(negedge clk) check;
    @(negedge clk) reset_b = 1'b1;
    repeat (2) @(negedge clk) check;

    // every value twice over, through two wraps
    @(negedge clk) begin en = 1'b1; #5 check; end
    for (cycle = 0; cycle < 33; cycle = cycle + 1) begin
      @(negedge clk) begin expected = expected + 4'd1; check; end
    end

    // hold at a count that is not zero
    @(negedge clk) begin en = 1'b0; expected = expected + 4'd1; #5 check; end
    repeat (3) @(negedge clk) check;

    // count on, then reset in the middle of a count
    @(negedge clk) begin en = 1'b1; #5 check; end
    repeat (4) @(negedge clk) begin expected = expected + 4'd1; check; end
    #3 reset_b = 1'b0;
    expected = 4'd0;
    #5 check;
    @(negedge clk) check;

    if (errors == 0)
      $display("PASS %0d checks", checks);
    else
      $display("FAIL %0d of %0d checks", errors, checks);
    $finish;
  end
endmodule
