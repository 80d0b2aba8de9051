// Listed inputs through the model
`timescale 1ns / 1ps

module codes_tb;

  localparam real IREF   = 20.0e-6;
  localparam real COMMON = 20.0e-6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        inp = COMMON;
  real        inn = COMMON;
  real        iref = IREF;
  logic [7:0] dout;
  logic       done;

  real inputs_p [$];
  real inputs_n [$];

  inscad_model model (.*);

  always #100 clk = ~clk;

  initial begin
    string inputs_path, out_path, line, first, rest;
    int    inputs_file, out_file, line_number;
    real   current_p, current_n;

    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "no input list, give +inputs=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no output file, give +out=FILE");

    // Read every input pair first, skipping blank lines and comments
    inputs_file = $fopen(inputs_path, "r");
    if (inputs_file == 0) $fatal(1, "cannot open input list %s", inputs_path);
    line_number = 0;
    while ($fgets(line, inputs_file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%f %f %s", current_p, current_n, rest) != 2
          || current_p - current_p != 0.0 || current_n - current_n != 0.0)
        $fatal(1, "%s line %0d: expected 'INP_A INN_A'", inputs_path, line_number);
      inputs_p.push_back(current_p);
      inputs_n.push_back(current_n);
    end
    $fclose(inputs_file);
    if (inputs_p.size() == 0) $fatal(1, "%s holds no inputs", inputs_path);
    $display("codes: %0d inputs from %s", inputs_p.size(), inputs_path);

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);

    #450 rst_n = 1'b1;

    // Apply each pair while the model tracks, and read the code when DONE rises
    for (int index = 0; index < inputs_p.size(); index++) begin
      wait (model.track === 1'b1);
      inp = inputs_p[index];
      inn = inputs_n[index];
      @(posedge done);
      $fwrite(out_file, "%.9e %.9e %0d\n", inputs_p[index], inputs_n[index], dout);
      $display("codes: %.4f uA %.4f uA gives %0d", inputs_p[index] * 1.0e6, inputs_n[index] * 1.0e6, dout);
    end

    $fclose(out_file);
    $display("codes: wrote %s", out_path);
    $finish;
  end

endmodule
