// SAR logic bench around the model
`timescale 1ns / 1ps

module logic_bench;

  `include "wake_sequence.svh"

  localparam real IREF        = 20.0e-6;
  localparam real LSB         = 2.0 * IREF / 256.0;
  localparam real COMMON      = 20.0e-6;
  localparam real NUDGE       = 0.01 * LSB;
  localparam int  SHOWN       = 10;
  localparam int  WAIT_CYCLES = 12;
  localparam int  RANDOM_RUNS = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        inp = COMMON;
  real        inn = COMMON;
  real        iref = IREF;
  logic [7:0] dout;
  logic       done;

  int failures = 0;
  int conversions = 0;
  int done_pulses = 0;
  bit reset_seen = 1'b0;

  inscad_model model (.*);

  always #100 clk = ~clk;

  // Stop a hung bench after 2000 conversions of simulated time
  initial begin
    #(2000 * 2000);
    $fatal(1, "logic bench: no end after 2000 conversions of simulated time");
  end

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL %s", message);
    if (failures == SHOWN + 1) $display("logic bench: further failures are counted but not shown");
  endtask

  function automatic int ideal_code(input real difference);
    int code;
    code = 127 + $rtoi($ceil(difference / LSB));
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // Apply a difference while the model tracks and check the code that follows
  task automatic convert(input real difference, input real common, input int expected, input string what);
    int cycles, limit;

    // Allow for the wake count, which holds the first TRACK after reset
    limit = WAIT_CYCLES + model.sar.WAKE_CYCLES;

    cycles = 0;
    while (model.track !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    if (model.track !== 1'b1) begin
      fail($sformatf("%s: TRACK did not rise within %0d cycles", what, limit));
      return;
    end
    inp = common + difference / 2.0;
    inn = common - difference / 2.0;

    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (done !== 1'b1 && cycles < limit);
    conversions++;
    if (done !== 1'b1) begin
      fail($sformatf("%s: no DONE within %0d cycles for %.6f uA", what, limit, difference * 1.0e6));
      return;
    end
    if (dout !== expected[7:0])
      fail($sformatf("%s: inp %.6f uA inn %.6f uA (%.4f LSB) gave %0d, expected %0d", what, inp * 1.0e6,
                     inn * 1.0e6, difference / LSB, dout, expected));
  endtask

  // Watch DONE and the outputs at every falling clock edge, half a cycle from the logic's edges
  int  cycle = 0;
  int  last_done_cycle = -1;
  bit  done_before = 1'b0;
  always @(negedge clk) begin
    cycle++;
    if (!rst_n) begin
      last_done_cycle = -1;
    end else if (done === 1'b1) begin
      if (done_before) fail($sformatf("DONE high for more than one cycle at %0t", $time));
      else begin
        done_pulses++;
        if (last_done_cycle >= 0 && cycle - last_done_cycle != 10)
          fail($sformatf("DONE %0d cycles after the one before at %0t, expected 10", cycle - last_done_cycle,
                         $time));
        last_done_cycle = cycle;
      end
    end
    done_before = (done === 1'b1);
    if (reset_seen && ($isunknown(dout) || $isunknown(done)))
      fail($sformatf("dout %b done %b unknown at %0t", dout, done, $time));
  end

  // Check TRACK, DONE and START after every CLK_SAR edge: in reset both track-and-holds hold and the
  // start-up drive is on, and after release come two synchronizer edges, one RESET cycle, the wake
  // TRACK, then SIGN, ADD1 to ADD7, RESET and a one-cycle TRACK in every conversion
  int edges = 0;
  int wakes = 0;
  always @(posedge model.clk_sar) begin
    int  first_sign;
    bit  want_track, want_done, want_start;
    #1;
    if (rst_n !== 1'b1) begin
      edges = 0;
      if (reset_seen && (model.track !== 1'b0 || done !== 1'b0 || model.start !== 1'b1))
        fail($sformatf("in reset at %0t: track %b done %b start %b, expected 0 0 1", $time, model.track, done,
                       model.start));
    end else begin
      edges++;
      first_sign = 3 + model.sar.WAKE_CYCLES;
      {want_track, want_done, want_start} = wake_sequence(edges, model.sar.WAKE_CYCLES, model.sar.START_CYCLES);
      if (edges == first_sign && model.track === 1'b0) wakes++;
      if (model.track !== want_track || done !== want_done || model.start !== want_start)
        fail($sformatf("edge %0d after reset release at %0t: track %b done %b start %b, expected %b %b %b", edges,
                       $time, model.track, done, model.start, want_track, want_done, want_start));
    end
  end

  initial begin
    real level, difference, common, offset;
    int  pulses_before, seed;

    // Reset state
    #250;
    reset_seen = 1'b1;
    if (dout !== 8'd0 || done !== 1'b0) fail($sformatf("reset state: dout %b done %b", dout, done));
    #200 rst_n = 1'b1;

    // Approach every transition from both sides
    $display("logic bench: every transition from both sides");
    for (int code = 1; code <= 255; code++) begin
      level = (code - 128) * LSB;
      convert(level - NUDGE, COMMON, code - 1, $sformatf("below transition %0d", code));
      convert(level + NUDGE, COMMON, code, $sformatf("above transition %0d", code));
    end
    $display("logic bench: %0d conversions, %0d failures", conversions, failures);

    // Full scale and beyond, each clamped code followed by one from the other end
    $display("logic bench: ends of full scale and beyond");
    convert(-20.0e-6, COMMON, 0, "negative full scale");
    convert((254 - 127.5) * LSB, COMMON, 254, "centre of 254 after a clamp at 0");
    convert(-22.0e-6, COMMON, 0, "below negative full scale");
    convert(-30.0e-6, COMMON, 0, "far below negative full scale");
    convert((1 - 127.5) * LSB, COMMON, 1, "centre of 1 after a clamp at 0");
    convert(20.0e-6, COMMON, 255, "positive full scale");
    convert((1 - 127.5) * LSB, COMMON, 1, "centre of 1 after a clamp at 255");
    convert(22.0e-6, COMMON, 255, "above positive full scale");
    convert(30.0e-6, COMMON, 255, "far above positive full scale");
    convert((254 - 127.5) * LSB, COMMON, 254, "centre of 254 after a clamp at 255");

    // Three equal codes in a row, each with its own DONE
    $display("logic bench: three equal codes in a row");
    pulses_before = done_pulses;
    repeat (3) convert(9.766e-6, COMMON, 190, "three equal codes");
    if (done_pulses - pulses_before != 3)
      fail($sformatf("three equal codes gave %0d DONE pulses", done_pulses - pulses_before));

    // Reset in the middle of a conversion, then convert again
    $display("logic bench: reset in mid-conversion");
    convert(-9.766e-6, COMMON, 65, "before the reset");
    wait (model.track === 1'b1);
    inp = COMMON + 15.1e-6 / 2.0;
    inn = COMMON - 15.1e-6 / 2.0;
    @(negedge model.track);
    #930 rst_n = 1'b0;
    #1;
    if (dout !== 8'd0 || done !== 1'b0)
      fail($sformatf("reset in mid-conversion: dout %b done %b right after reset", dout, done));
    #630 rst_n = 1'b1;
    if (dout !== 8'd0 || done !== 1'b0)
      fail($sformatf("reset in mid-conversion: dout %b done %b at release", dout, done));
    convert(15.1e-6, COMMON, 224, "first conversion after the reset");
    convert(0.0, COMMON, 127, "second conversion after the reset");

    // Random differences and common modes, kept clear of the transitions
    $display("logic bench: %0d random inputs", RANDOM_RUNS);
    seed = 7;
    for (int run = 0; run < RANDOM_RUNS; run++) begin
      difference = ($itor($unsigned($random(seed)) % 440001) - 220000.0) * 1.0e-10;
      common = 10.0e-6 + $itor($unsigned($random(seed)) % 20001) * 1.0e-9;
      offset = difference / LSB - $floor(difference / LSB + 0.5);
      if (offset > -0.01 && offset < 0.01) difference += 0.1 * LSB;
      convert(difference, common, ideal_code(difference), $sformatf("random input %0d", run));
    end

    $display("logic bench: %0d conversions, %0d DONE pulses, %0d wake counts of %0d cycles", conversions, done_pulses,
             wakes, model.sar.WAKE_CYCLES);
    if (wakes != 2) fail($sformatf("%0d wake counts ended on time, expected one after each of the two resets", wakes));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
