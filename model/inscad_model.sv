// Inscad real-number model
`timescale 1ns / 1ps

module inscad_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        inp,
  input  real        inn,
  input  real        iref,
  output logic [7:0] dout,
  output logic       done
);

  localparam real SAR_DELAY = 20.0;
  localparam real NS = 1.0e-9;
  localparam int  MAX_ROWS = 256;
  localparam int  MAX_WORDS = 8;
  localparam int  THRESHOLD = 0;
  localparam int  HOLD_P = 1;
  localparam int  HOLD_N = 2;

  logic       clk_sar;
  logic       cmp = 1'b0;
  logic       track;
  logic [7:1] en_p, en_n;
  logic       start;

  // Parameters
  real   weight_p [1:7];
  real   weight_n [1:7];
  bit    leg_seen_p [1:7];
  bit    leg_seen_n [1:7];
  // The threshold and hold tables are fixed arrays, because Icarus 13 cannot pass a queue to a function
  real   row_input [0:2][0:MAX_ROWS-1];
  real   row_value [0:2][0:MAX_ROWS-1];
  real   row_droop [0:2][0:MAX_ROWS-1];
  int    rows [0:2] = '{0, 0, 0};
  string words [0:MAX_WORDS-1];
  int    word_count;

  // Track-and-hold state
  real sample_time = 0.0;
  real sampled_p = 0.0;
  real sampled_n = 0.0;
  real error_p = 0.0;
  real error_n = 0.0;
  real droop_p = 0.0;
  real droop_n = 0.0;

  // Node currents at the last strobe
  real accp = 0.0;
  real accn = 0.0;

  // Clock the logic 20 ns after the strobe, within the clock generator's delay of 10 to 30 ns
  assign #(SAR_DELAY) clk_sar = clk;

  inscad_sar sar (
    .clk   (clk_sar),
    .rst_n (rst_n),
    .cmp   (cmp),
    .track (track),
    .en_p  (en_p),
    .en_n  (en_n),
    .dout  (dout),
    .done  (done),
    .start (start)
  );

  // Split a line into words, dropping any comment
  function automatic void split(input string text, input string where);
    int  start;
    byte character;
    start = -1;
    word_count = 0;
    for (int index = 0; index <= text.len(); index++) begin
      if (index < text.len()) character = text[index];
      else character = " ";
      // Tab, newline and carriage return go by code, because Icarus reads "\r" as a plain r
      if (character == "#" || character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
        if (start >= 0) begin
          if (word_count == MAX_WORDS) $fatal(1, "%s: more than %0d words", where, MAX_WORDS);
          words[word_count] = text.substr(start, index - 1);
          word_count++;
        end
        if (character == "#") return;
        start = -1;
      end else if (start < 0) begin
        start = index;
      end
    end
  endfunction

  function automatic real number(input string token, input string where);
    real   value;
    string rest;
    if ($sscanf(token, "%f%s", value, rest) != 1 || value - value != 0.0)
      $fatal(1, "%s: '%s' is not a number", where, token);
    return value;
  endfunction

  function automatic void add_row(input int table_id, input real input_a, input real value, input real droop,
                                   input string where);
    if (rows[table_id] == MAX_ROWS) $fatal(1, "%s: more than %0d rows", where, MAX_ROWS);
    row_input[table_id][rows[table_id]] = input_a;
    row_value[table_id][rows[table_id]] = value;
    row_droop[table_id][rows[table_id]] = droop;
    rows[table_id]++;
  endfunction

  // Interpolate linearly between rows, held beyond the first and last
  function automatic real interpolate(input int table_id, input bit droop_column, input real x);
    int  last;
    real x0, x1, y0, y1;
    last = rows[table_id] - 1;
    for (int row = 0; row <= last; row++) begin
      x1 = row_input[table_id][row];
      y1 = droop_column ? row_droop[table_id][row] : row_value[table_id][row];
      if (x <= x1) begin
        if (row == 0) return y1;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
      end
      x0 = x1;
      y0 = y1;
    end
    return y1;
  endfunction

  function automatic void check_rows(input int table_id, input string what, input string path);
    if (rows[table_id] == 0) $fatal(1, "%s: no %s rows", path, what);
    for (int row = 1; row < rows[table_id]; row++)
      if (row_input[table_id][row] <= row_input[table_id][row - 1])
        $fatal(1, "%s: %s rows are not in rising order", path, what);
  endfunction

  // Read the parameter file
  initial begin : read_parameters
    string  path, line, where, keyword, side, field;
    int     file, line_number;
    integer leg;
    string  rest;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      where = $sformatf("%s line %0d", path, line_number);
      split(line, where);
      if (word_count == 0) continue;
      keyword = words[0];
      side = words[1];

      if (keyword == "leg") begin
        if (word_count != 4) $fatal(1, "%s: expected 'leg SIDE K WEIGHT'", where);
        field = words[2];
        if ($sscanf(field, "%d%s", leg, rest) != 1 || $isunknown(leg) || leg < 1 || leg > 7)
          $fatal(1, "%s: leg number '%s' is not 1 to 7", where, field);
        if ((side == "p" && leg_seen_p[leg]) || (side == "n" && leg_seen_n[leg]))
          $fatal(1, "%s: leg %s %0d is given twice", where, side, leg);
        if (side == "p") begin
          weight_p[leg] = number(words[3], where);
          leg_seen_p[leg] = 1'b1;
        end else if (side == "n") begin
          weight_n[leg] = number(words[3], where);
          leg_seen_n[leg] = 1'b1;
        end else begin
          $fatal(1, "%s: side '%s' is neither p nor n", where, side);
        end

      end else if (keyword == "threshold") begin
        if (word_count != 3) $fatal(1, "%s: expected 'threshold NODE_A THRESHOLD_A'", where);
        add_row(THRESHOLD, number(words[1], where), number(words[2], where), 0.0, where);

      end else if (keyword == "hold") begin
        if (word_count != 5) $fatal(1, "%s: expected 'hold SIDE INPUT_A ERROR_A DROOP_A_PER_S'", where);
        if (side != "p" && side != "n") $fatal(1, "%s: side '%s' is neither p nor n", where, side);
        add_row(side == "p" ? HOLD_P : HOLD_N, number(words[2], where), number(words[3], where),
                number(words[4], where), where);

      end else begin
        $fatal(1, "%s: unknown keyword '%s'", where, keyword);
      end
    end
    $fclose(file);

    for (int k = 1; k <= 7; k++) begin
      if (!leg_seen_p[k]) $fatal(1, "%s: leg p %0d is missing", path, k);
      if (!leg_seen_n[k]) $fatal(1, "%s: leg n %0d is missing", path, k);
    end
    check_rows(THRESHOLD, "threshold", path);
    check_rows(HOLD_P, "hold p", path);
    check_rows(HOLD_N, "hold n", path);
  end

  // Sample both inputs when tracking ends, with the error and droop for the sampled level
  always @(negedge track) begin
    sample_time = $realtime;
    sampled_p = inp;
    sampled_n = inn;
    error_p = interpolate(HOLD_P, 1'b0, sampled_p);
    error_n = interpolate(HOLD_N, 1'b0, sampled_n);
    droop_p = interpolate(HOLD_P, 1'b1, sampled_p);
    droop_n = interpolate(HOLD_N, 1'b1, sampled_n);
  end

  // Strobe the latch
  always @(posedge clk) begin

    // Held current, or the input itself in track
    if (track !== 1'b0) begin
      accp = inp;
      accn = inn;
    end else begin
      accp = sampled_p + error_p - droop_p * ($realtime - sample_time) * NS;
      accn = sampled_n + error_n - droop_n * ($realtime - sample_time) * NS;
    end

    // Add the legs steered onto each node
    accp += iref * ((en_p[1] === 1'b1 ? weight_p[1] : 0.0) + (en_p[2] === 1'b1 ? weight_p[2] : 0.0)
                  + (en_p[3] === 1'b1 ? weight_p[3] : 0.0) + (en_p[4] === 1'b1 ? weight_p[4] : 0.0)
                  + (en_p[5] === 1'b1 ? weight_p[5] : 0.0) + (en_p[6] === 1'b1 ? weight_p[6] : 0.0)
                  + (en_p[7] === 1'b1 ? weight_p[7] : 0.0));
    accn += iref * ((en_n[1] === 1'b1 ? weight_n[1] : 0.0) + (en_n[2] === 1'b1 ? weight_n[2] : 0.0)
                  + (en_n[3] === 1'b1 ? weight_n[3] : 0.0) + (en_n[4] === 1'b1 ? weight_n[4] : 0.0)
                  + (en_n[5] === 1'b1 ? weight_n[5] : 0.0) + (en_n[6] === 1'b1 ? weight_n[6] : 0.0)
                  + (en_n[7] === 1'b1 ? weight_n[7] : 0.0));

    // Compare against the threshold at the common node current
    cmp <= (accp - accn) > interpolate(THRESHOLD, 1'b0, (accp + accn) / 2.0);
  end

endmodule
