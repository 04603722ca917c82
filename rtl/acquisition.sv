// Frequency acquisition with the helper pump and its time limit.
module acquisition #(
  parameter int HANDOVER = 64,    // consecutive cycles with outside low, 4.4 MHz at most through the 140 ps window
  parameter int LIMIT    = 4096   // reference cycles before the band search restarts
) (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic enable,
  input  logic outside,   // synchronised
  input  logic null_high, // synchronised
  output logic done,
  output logic timeout
);

  localparam int QUIET_BITS = $clog2(HANDOVER + 1);
  localparam int TIMER_BITS = $clog2(LIMIT);

  logic [QUIET_BITS-1:0] quiet;
  logic [TIMER_BITS-1:0] timer;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      quiet   <= '0;
      timer   <= '0;
      done    <= 1'b0;
      timeout <= 1'b0;
    end else if (!enable) begin
      quiet   <= '0;
      timer   <= '0;
      done    <= 1'b0;
      timeout <= 1'b0;
    end else begin
      // quiet run of outside
      if (outside)
        quiet <= '0;
      else if (quiet != QUIET_BITS'(HANDOVER))
        quiet <= quiet + 1'b1;
      // The gm pump takes over only on a sample on the lock point's side of the detector, since a
      // handover near the null with a few MHz left pulls in slowly enough to reach the lock limit.
      done <= !outside && null_high && quiet >= QUIET_BITS'(HANDOVER - 1);

      // time limit, restarted when it fires
      timeout <= timer == TIMER_BITS'(LIMIT - 1);
      timer   <= timer + 1'b1;
    end
  end

endmodule
