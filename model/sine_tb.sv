// Full-scale sine through the model
`timescale 1ns / 1ps

module sine_tb;

  localparam real IREF   = 20.0e-6;
  localparam real COMMON = 20.0e-6;
  localparam real PI     = 3.14159265358979323846;
  localparam real RATE   = 500.0e3;
  localparam real STEP   = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        inp = COMMON;
  real        inn = COMMON;
  real        iref = IREF;
  logic [7:0] dout;
  logic       done;

  real amplitude = IREF * 10.0 ** (-0.1 / 20.0);
  real frequency;
  int  samples = 4096;
  int  cycles = 983;

  inscad_model model (.*);

  always #100 clk = ~clk;

  initial begin
    string out_path;
    int    out_file;

    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    if (samples < 1 || cycles < 1) $fatal(1, "samples %0d and cycles %0d must both be positive", samples, cycles);
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no output file, give +out=FILE");
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);
    frequency = cycles * RATE / samples;
    $display("sine: %0d samples, %0d cycles, %.3f kHz, amplitude %.4f uA", samples, cycles, frequency * 1.0e-3,
             amplitude * 1.0e6);

    // Move the inputs every 10 ns, between conversions and within the hold. The grid holds every
    // sampling instant, and there the update comes before TRACK falls in the same time step.
    fork
      forever begin
        inp = COMMON + amplitude / 2.0 * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
        inn = COMMON - amplitude / 2.0 * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
        #(STEP);
      end
    join_none

    #450 rst_n = 1'b1;

    // Record every conversion from the first after reset
    for (int index = 0; index < samples; index++) begin
      @(posedge done);
      $fwrite(out_file, "%0d %0d\n", index, dout);
      if ((index + 1) % 1024 == 0 || index + 1 == samples)
        $display("sine: %0d of %0d samples", index + 1, samples);
    end

    $fclose(out_file);
    $display("sine: wrote %s", out_path);
    $finish;
  end

endmodule
