// Track and hold of one ring stage, read from the ring's phase at the sampling instant.
module sampler
  import fit::*, curves::*;
#(
  parameter int STAGE = 0  // stage k crosses k/8 of a cycle after stage 0
) (
  input  logic ref_clk,
  input  real  phase,       // ring_vco, stage 0
  input  real  phase_time,
  input  real  frequency,
  input  real  chirp,
  output logic hold,        // sampling instant, sampler.delay after the reference edge
  output real  error,       // s after this stage's locking crossing
  output real  holdp,
  output real  holdn,
  output int   count        // samples taken
);

  initial begin
    hold = 1'b0;
    error = 0.0;
    holdp = 0.0;
    holdn = 0.0;
    count = 0;
  end

  always @(ref_clk) hold <= #(SAMPLER_DELAY) ref_clk;

  // A stopped ring reports no frequency, so its error is counted in nominal periods.
  always @(posedge hold) begin
    real elapsed, cycles, rate, held;
    elapsed = $realtime - phase_time;
    cycles = wrap(phase + frequency * elapsed + 0.5 * chirp * elapsed * elapsed - STAGE / 8.0);
    rate = frequency > 0.0 ? frequency + chirp * elapsed : 1.0 / T_RING;
    error = cycles / rate;
    held = sampler_transfer(error);
    holdp = 0.5 * held;
    holdn = -0.5 * held;
    count++;
  end

endmodule
