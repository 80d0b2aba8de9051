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
  output logic       done
);

  localparam logic [3:0] PHASE_TRACK = 4'd0;
  localparam logic [3:0] PHASE_SIGN  = 4'd1;
  localparam logic [3:0] PHASE_ADD7  = 4'd8;
  localparam logic [3:0] PHASE_RESET = 4'd9;
  localparam logic [7:1] LEG1_ONLY   = 7'b000_0001;

  logic [1:0] reset_sync;
  logic       run_n;
  logic [3:0] phase;
  logic [7:1] decisions;

  // Release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Step through the ten cycles
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase     <= PHASE_TRACK;
      track     <= 1'b1;
      en_p      <= LEG1_ONLY;
      en_n      <= LEG1_ONLY;
      decisions <= '0;
      dout      <= '0;
      done      <= 1'b0;
    end else begin
      case (phase)
        PHASE_TRACK: begin
          phase <= PHASE_SIGN;
          track <= 1'b0;
          en_p  <= '0;
          en_n  <= '0;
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
