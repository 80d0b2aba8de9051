// SAR logic reset test
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'bx;
  logic       track;
  logic [7:1] en_p, en_n;
  logic [7:0] dout;
  logic       done;
  int         unknown = 0;

  inscad_sar dut (.*);

  always #100 clk = ~clk;

  // Count output bits that are X or Z
  task automatic check(input string when);
    logic [23:0] outputs = {track, en_p, en_n, dout, done};
    int count = 0;
    for (int bit_index = 0; bit_index < 24; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    if (count > 0) $display("%0d unknown output bits %s", count, when);
    unknown += count;
  endtask

  initial begin
    // Assert reset from unknown, with no clock edge and an unknown comparator
    #1 rst_n = 1'b0;
    #1 check("right after reset is asserted");
    repeat (3) @(negedge clk);
    check("after three clock cycles in reset");

    // Release reset and run two conversions with a known comparator
    cmp = 1'b0;
    rst_n = 1'b1;
    repeat (25) begin
      @(negedge clk);
      cmp = $urandom_range(0, 1);
      check("after reset release");
    end

    // Assert reset again in the middle of a conversion, away from a clock edge
    #30 rst_n = 1'b0;
    #1 check("right after reset is asserted again");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
