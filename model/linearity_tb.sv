// Transition levels of the model
`timescale 1ns / 1ps

module linearity_tb;

  localparam real IREF      = 20.0e-6;
  localparam real LSB       = 2.0 * IREF / 256.0;
  localparam real COMMON    = 20.0e-6;
  localparam real LOWEST    = -22.0e-6;
  localparam real HIGHEST   = 22.0e-6;
  localparam real TOLERANCE = 1.0e-4 * LSB;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        inp = COMMON;
  real        inn = COMMON;
  real        iref = IREF;
  logic [7:0] dout;
  logic       done;

  inscad_model model (.*);

  always #100 clk = ~clk;

  int conversions = 0;

  // Convert one difference, applied while the model tracks
  task automatic convert(input real difference, output int code);
    wait (model.track === 1'b1);
    inp = COMMON + difference / 2.0;
    inn = COMMON - difference / 2.0;
    @(posedge done);
    code = dout;
    conversions++;
  endtask

  initial begin
    string out_path;
    int    out_file, code;
    real   low, high, middle;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no output file, give +out=FILE");
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);

    #450 rst_n = 1'b1;

    // Check that the search range holds every level
    convert(LOWEST, code);
    if (code != 0) $fatal(1, "code %0d at %g A, so a level lies below the search range", code, LOWEST);
    convert(HIGHEST, code);
    if (code != 255) $fatal(1, "code %0d at %g A, so a level lies above the search range", code, HIGHEST);

    // Bisect each level on its own, for where the code first reaches K. A non-monotonic model
    // shows up as a level below the one before it, that is a code narrower than zero (DNL below -1),
    // or as codes that no level separates.
    for (int level = 1; level <= 255; level++) begin
      low = LOWEST;
      high = HIGHEST;
      while (high - low > TOLERANCE) begin
        middle = (low + high) / 2.0;
        convert(middle, code);
        if (code >= level) high = middle;
        else low = middle;
      end
      $fwrite(out_file, "%0d %.12e\n", level, (low + high) / 2.0);
      if (level % 32 == 0 || level == 255)
        $display("linearity: level %0d of 255 at %.6f LSB, %0d conversions", level, (low + high) / 2.0 / LSB,
                 conversions);
    end

    $fclose(out_file);
    $display("linearity: wrote 255 levels to %s", out_path);
    $finish;
  end

endmodule
