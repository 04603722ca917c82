// Lock and loss-of-lock detection on the wide window and the null comparator.
module lock_detect #(
  parameter int ARM     = 4,    // cycles ignored after enable
  parameter int LOCK    = 32,   // consecutive good cycles for lock
  parameter int HISTORY = 16,   // cycles in the loss window
  parameter int LOSS    = 4,    // hits in the loss window
  parameter int LIMIT   = 512   // cycles allowed to reach lock
) (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic enable,
  input  logic outside_wide,  // synchronised
  input  logic null_high,     // synchronised
  output logic lock,
  output logic loss,
  output logic timeout
);

  localparam int ARM_BITS   = $clog2(ARM + 1);
  localparam int GOOD_BITS  = $clog2(LOCK + 1);
  localparam int HIT_BITS   = $clog2(HISTORY + 1);
  localparam int TIMER_BITS = $clog2(LIMIT);

  logic [ARM_BITS-1:0]   arm_count;
  logic                  armed;
  logic [GOOD_BITS-1:0]  good;
  logic [HISTORY-2:0]    history;      // earlier samples of the window
  logic [HISTORY-1:0]    history_next;
  logic [HIT_BITS-1:0]   hits;
  logic [TIMER_BITS-1:0] timer;

  assign armed        = arm_count == ARM_BITS'(ARM);
  // Once locked, a sample on the wrong side of the detector also counts, so a ring that has run out
  // of its fine range is dropped at its first slip rather than after 440 ps of divider drift.
  assign history_next = {history, outside_wide || (lock && !null_high)};

  always_comb begin
    hits = '0;
    for (int i = 0; i < HISTORY; i++)
      hits = hits + HIT_BITS'(history_next[i]);
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      arm_count <= '0;
      good      <= '0;
      history   <= '0;
      timer     <= '0;
      lock      <= 1'b0;
      loss      <= 1'b0;
      timeout   <= 1'b0;
    end else if (!enable) begin
      arm_count <= '0;
      good      <= '0;
      history   <= '0;
      timer     <= '0;
      lock      <= 1'b0;
      loss      <= 1'b0;
      timeout   <= 1'b0;
    end else if (!armed) begin
      arm_count <= arm_count + 1'b1;
    end else begin
      // lock
      if (outside_wide || !null_high)
        good <= '0;
      else if (good != GOOD_BITS'(LOCK))
        good <= good + 1'b1;
      if (!outside_wide && null_high && good == GOOD_BITS'(LOCK - 1))
        lock <= 1'b1;

      // loss
      history <= history_next[HISTORY-2:0];
      loss    <= hits >= HIT_BITS'(LOSS);

      // time limit before lock
      if (!lock) begin
        timer   <= timer + 1'b1;
        timeout <= timer == TIMER_BITS'(LIMIT - 1);
      end
    end
  end

endmodule
