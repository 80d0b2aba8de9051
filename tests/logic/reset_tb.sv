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
  logic       start;
  int         unknown = 0;
  int         wrong = 0;

  inscad_sar dut (.*);

  always #100 clk = ~clk;

  // Count output bits that are X or Z
  task automatic check(input string when);
    logic [24:0] outputs = {track, en_p, en_n, dout, done, start};
    int count = 0;
    for (int bit_index = 0; bit_index < 25; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    if (count > 0) $display("%0d unknown output bits %s", count, when);
    unknown += count;
  endtask

  // Count reset levels other than both track-and-holds in hold and the start-up drive on
  task automatic check_reset(input string when);
    if (track !== 1'b0) begin
      $display("track is %b, not 0, %s", track, when);
      wrong++;
    end
    if (start !== 1'b1) begin
      $display("start is %b, not 1, %s", start, when);
      wrong++;
    end
  endtask

  // Check the reset levels at every falling clock edge while reset is asserted
  always @(negedge clk) begin
    if (rst_n === 1'b0) check_reset("in reset");
  end

  initial begin
    // Assert reset from unknown, with no clock edge and an unknown comparator
    #1 rst_n = 1'b0;
    #1 check("right after reset is asserted");
    check_reset("right after reset is asserted");
    repeat (3) @(negedge clk);
    check("after three clock cycles in reset");

    // Release reset and run two conversions with a known comparator, the first after the wake count
    cmp = 1'b0;
    rst_n = 1'b1;
    repeat (dut.WAKE_CYCLES + 22) begin
      @(negedge clk);
      cmp = $urandom_range(0, 1);
      check("after reset release");
    end

    // Assert reset again in the middle of a conversion, away from a clock edge
    #30 rst_n = 1'b0;
    #1 check("right after reset is asserted again");
    check_reset("right after reset is asserted again");
    repeat (2) @(negedge clk);

    // Count a wrong reset level as an unknown output too, so the figure catches it
    $display("wrong_reset_levels = %0d", wrong);
    unknown += wrong;
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
