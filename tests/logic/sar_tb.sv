// SAR logic testbench
`timescale 1ns / 1ps

module sar_tb;

  `include "wake_sequence.svh"

  localparam real IREF = 20.0e-6;
  localparam real LSB  = 2.0 * IREF / 256.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       track;
  logic [7:1] en_p, en_n;
  logic [7:0] dout;
  logic       done;
  logic       start;

  real input_p, input_n, held_p, held_n;
  int  failures = 0;
  int  checks = 0;

  inscad_sar dut (.*);

  always #100 clk = ~clk;

  // Sum the legs that each side's enables put on its node
  function automatic real legs(input logic [7:1] enables);
    real sum = 0.0;
    for (int k = 1; k <= 7; k++) if (enables[k]) sum += IREF / (2.0 ** k);
    return sum;
  endfunction

  function automatic int expected_code(input real difference);
    int code = 127 + $rtoi($ceil(difference / LSB));
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // Sample the inputs when tracking ends
  always @(negedge track) begin
    held_p = input_p;
    held_n = input_n;
  end

  // Decide on the falling clock edge, as the comparator does within the cycle
  always @(negedge clk) begin
    if (!track) cmp <= (held_p + legs(en_p)) > (held_n + legs(en_n));
  end

  task automatic convert(input real difference, input real common);
    int code;
    input_p = common + difference / 2.0;
    input_n = common - difference / 2.0;
    @(posedge done);
    #1;
    code = expected_code(held_p - held_n);
    checks++;
    if (dout !== code[7:0]) begin
      failures++;
      $display("FAIL difference %0.4f uA: dout %0d, expected %0d", (held_p - held_n) * 1e6, dout, code);
    end
  endtask

  // Check DONE width, reset state and the enables in TRACK and RESET
  always @(posedge clk) begin
    #1;
    if (rst_n && (track || done) && (en_p !== 7'b0000001 || en_n !== 7'b0000001)) begin
      failures++;
      $display("FAIL at %0t: leg 1 of each ladder is not alone on its node in TRACK or RESET", $time);
    end
  end

  // Check track, done and start after every edge against the sequence that reset release starts:
  // two synchronizer edges, one RESET cycle, the wake TRACK, then SIGN, ADD1 to ADD7, RESET and TRACK
  int edges = 0;
  always @(posedge clk) begin
    logic want_track, want_done, want_start;
    #1;
    if (rst_n !== 1'b1) begin
      edges = 0;
    end else begin
      edges++;
      {want_track, want_done, want_start} = wake_sequence(edges, dut.WAKE_CYCLES, dut.START_CYCLES);
      checks++;
      if (track !== want_track || done !== want_done || start !== want_start) begin
        failures++;
        $display("FAIL at %0t, edge %0d after reset release: track %b done %b start %b, expected %b %b %b",
                 $time, edges, track, done, start, want_track, want_done, want_start);
      end
    end
  end

  initial begin
    input_p = 20e-6;
    input_n = 20e-6;
    #450 rst_n = 1'b1;
    if (dout !== 8'd0 || done !== 1'b0 || track !== 1'b0 || start !== 1'b1) begin
      failures++;
      $display("FAIL reset state: dout %0d done %b track %b start %b", dout, done, track, start);
    end

    // Code centres and transitions
    convert(0.0, 20e-6);
    for (int code = 0; code < 256; code++) begin
      convert((code - 127.5) * LSB, 20e-6);
      convert((code - 127) * LSB + LSB * 1e-3, 15e-6);
      convert((code - 128) * LSB + LSB * 1e-3, 25e-6);
    end

    // Three equal codes in a row keep DONE pulsing
    repeat (3) convert(9.766e-6, 20e-6);

    // Reset in the middle of a conversion, then wake and convert again
    input_p = 20e-6 + 5e-6;
    input_n = 20e-6 - 5e-6;
    @(negedge track);
    #530 rst_n = 1'b0;
    #1;
    if (dout !== 8'd0 || done !== 1'b0 || track !== 1'b0 || start !== 1'b1) begin
      failures++;
      $display("FAIL reset in mid-conversion: dout %0d done %b track %b start %b", dout, done, track, start);
    end
    #500 rst_n = 1'b1;
    convert(-3.3e-6, 20e-6);
    convert(12.5e-6 + 0.5 * LSB, 17e-6);

    $display("%0d checks, %0d failures", checks, failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  // Check that DONE lasts exactly one cycle
  logic done_before = 1'b0;
  always @(posedge clk) begin
    if (done && done_before) begin
      failures++;
      $display("FAIL at %0t: DONE high for more than one cycle", $time);
    end
    done_before <= done;
  end

endmodule
