// SAR conversion control
`timescale 1ns / 1ps

module inscad_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       track,
  output logic [7:1] en_p,
  output logic [7:1] en_n,
  output logic [7:0] dout,
  output logic       done,
  output logic       start
);

  // Cycles of the first TRACK after reset, and of the bias start-up drive within it
  localparam int WAKE_CYCLES  = 8;
  localparam int START_CYCLES = 4;

  localparam logic [3:0] PHASE_TRACK = 4'd0;
  localparam logic [3:0] PHASE_SIGN  = 4'd1;
  localparam logic [3:0] PHASE_ADD7  = 4'd8;
  localparam logic [3:0] PHASE_RESET = 4'd9;
  localparam logic [7:1] LEG1_ONLY   = 7'b000_0001;
  localparam int         WAKE_WIDTH  = $clog2(WAKE_CYCLES + 1);

  localparam logic [WAKE_WIDTH-1:0] WAKE_LAST  = WAKE_WIDTH'(WAKE_CYCLES - 1);
  localparam logic [WAKE_WIDTH-1:0] START_LAST = WAKE_WIDTH'(START_CYCLES - 1);

  if (START_CYCLES < 1 || START_CYCLES >= WAKE_CYCLES) begin : start_inside_wake
    $error("START_CYCLES must be at least 1 and less than WAKE_CYCLES");
  end

  logic [1:0]            reset_sync;
  logic                  run_n;
  logic [3:0]            phase;
  logic [7:1]            decisions;
  logic [WAKE_WIDTH-1:0] wake_count;

  // Release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Drive the bias start-up from the raw reset until the wake count passes START_CYCLES.
  // Its set is released without the synchronizer, which is safe because the flop holds 1
  // until at least three edges after release.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      start <= 1'b1;
    else if (phase == PHASE_TRACK && wake_count == START_LAST)
      start <= 1'b0;
  end

  // Step through the ten cycles, holding the first TRACK for the wake count
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase      <= PHASE_RESET;
      track      <= 1'b0;
      en_p       <= LEG1_ONLY;
      en_n       <= LEG1_ONLY;
      decisions  <= '0;
      dout       <= '0;
      done       <= 1'b0;
      wake_count <= '0;
    end else begin
      case (phase)
        PHASE_TRACK: begin
          // The count stops at its last value, so every later TRACK lasts one cycle
          if (wake_count != WAKE_LAST) begin
            wake_count <= wake_count + 1'b1;
          end else begin
            phase <= PHASE_SIGN;
            track <= 1'b0;
            en_p  <= '0;
            en_n  <= '0;
          end
        end

        PHASE_ADD7: begin
          phase <= PHASE_RESET;
          dout  <= {decisions, cmp};
          done  <= 1'b1;
          en_p  <= LEG1_ONLY;
          en_n  <= LEG1_ONLY;
        end

        PHASE_RESET: begin
          phase <= PHASE_TRACK;
          track <= 1'b1;
          done  <= 1'b0;
        end

        // Take the last decision and add leg k to the side that holds less
        default: begin
          phase                 <= phase + 4'd1;
          decisions[8 - phase]  <= cmp;
          if (cmp) en_n[phase] <= 1'b1;
          else     en_p[phase] <= 1'b1;
        end
      endcase
    end
  end

endmodule
