// Frequency acquisition with the helper pump and its time limit.
module acquisition #(
  parameter int HANDOVER = 32,    // consecutive cycles with outside low
  parameter int LIMIT    = 4096   // reference cycles before the band search restarts
) (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic enable,
  input  logic outside,   // synchronised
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
      done <= !outside && quiet == QUIET_BITS'(HANDOVER - 1);

      // time limit, restarted when it fires
      timeout <= timer == TIMER_BITS'(LIMIT - 1);
      timer   <= timer + 1'b1;
    end
  end

endmodule
