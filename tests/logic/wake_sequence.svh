// Expected TRACK, DONE and START after a CLK_SAR edge
// Edge 1 is the first edge after reset release: the synchronizer takes two, RESET one, then the wake
// TRACK, SIGN, ADD1 to ADD7 and RESET, and ten-cycle conversions after that.
function automatic logic [2:0] wake_sequence(input int edges, input int wake_cycles, input int start_cycles);
  int first_sign, step;
  logic track, done, start;
  first_sign = 3 + wake_cycles;
  if (edges < first_sign) begin
    track = (edges >= 3);
    done = 1'b0;
  end else begin
    step = (edges - first_sign) % 10;
    track = (step == 9);
    done = (step == 8);
  end
  start = (edges < 3 + start_cycles);
  return {track, done, start};
endfunction
