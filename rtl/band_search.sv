// Binary band search on the divided clock count.
module band_search #(
  parameter int COUNT_BITS = 10,
  parameter int WINDOW     = 256,  // reference cycles per count
  parameter int SETTLE     = 16    // reference cycles after each band change
) (
  input  logic                  clk_ref,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic [COUNT_BITS-1:0] gray,   // synchronised count of clk_div
  output logic [4:0]            band,
  output logic                  done,
  output logic                  fail
);

  // At the target the divided clock runs at the reference frequency, so a window of WINDOW
  // reference cycles holds WINDOW divided cycles for every N.
  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(WINDOW);

  // An end band is unreachable when it sits more than 1/32 (3.1%) from the target at vmid, a
  // margin inside the half fine range of about 4.5%.
  localparam logic [COUNT_BITS-1:0] MARGIN = COUNT_BITS'(WINDOW / 32);

  localparam int TIMER_BITS = $clog2(WINDOW + SETTLE + 1);

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING,
    FINISHED
  } phase_t;

  phase_t                  phase;
  logic [2:0]              bit_index;
  logic                    extra;        // the count of the neighbour after the five steps
  logic [4:0]              decided;
  logic [TIMER_BITS-1:0]   timer;
  logic [COUNT_BITS-1:0]   start_count;
  logic [COUNT_BITS-1:0]   last_count;   // count of the last trial of the binary steps
  logic [4:0]              last_band;
  logic [COUNT_BITS-1:0]   count_now;
  logic [COUNT_BITS-1:0]   measured;
  logic                    slow;
  logic [COUNT_BITS-1:0]   distance_now;
  logic [COUNT_BITS-1:0]   distance_last;
  logic [4:0]              chosen;
  logic [COUNT_BITS-1:0]   chosen_count;
  logic                    chosen_fails;

  // GRAY TO BINARY
  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] code);
    logic [COUNT_BITS-1:0] value;
    value = code;
    for (int shift = 1; shift < COUNT_BITS; shift = shift * 2)
      value = value ^ (value >> shift);
    return value;
  endfunction

  assign count_now = gray_to_binary(gray);

  assign measured = count_now - start_count;
  assign slow     = measured < TARGET;

  // NEARER OF THE LAST TWO BANDS
  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  assign distance_now  = distance(measured);
  assign distance_last = distance(last_count);

  // A tie goes to the lower band.
  always_comb begin
    if (band < last_band ? distance_now <= distance_last : distance_now < distance_last) begin
      chosen       = band;
      chosen_count = measured;
    end else begin
      chosen       = last_band;
      chosen_count = last_count;
    end
  end

  // Only band 0 can fail here. Band 31 is judged in the last binary step, since a slow trial at 31
  // has no neighbour to count.
  assign chosen_fails = chosen == 5'd0 && chosen_count > TARGET + MARGIN;

  // SEARCH
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      bit_index   <= 3'd4;
      extra       <= 1'b0;
      decided     <= 5'd0;
      timer       <= '0;
      start_count <= '0;
      last_count  <= '0;
      last_band   <= 5'd0;
      band        <= 5'd16;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else if (!enable) begin
      phase <= IDLE;
      done  <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          bit_index <= 3'd4;
          extra     <= 1'b0;
          decided   <= 5'd0;
          band      <= 5'b10000;
          timer     <= '0;
          fail      <= 1'b0;
          phase     <= SETTLING;
        end

        SETTLING: begin
          if (timer == TIMER_BITS'(SETTLE - 1)) begin
            timer       <= '0;
            start_count <= count_now;
            phase       <= COUNTING;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        COUNTING: begin
          if (timer != TIMER_BITS'(WINDOW - 1)) begin
            timer <= timer + 1'b1;
          end else if (!extra) begin
            timer      <= '0;
            last_count <= measured;
            last_band  <= band;
            if (bit_index != 3'd0) begin
              decided   <= slow ? band : decided;
              band      <= (slow ? band : decided) | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
              phase     <= SETTLING;
            end else if (slow && band == 5'd31) begin
              // no faster neighbour to count
              fail  <= measured < TARGET - MARGIN;
              done  <= 1'b1;
              phase <= FINISHED;
            end else begin
              band  <= slow ? band + 5'd1 : band - 5'd1;
              extra <= 1'b1;
              phase <= SETTLING;
            end
          end else begin
            band  <= chosen;
            fail  <= chosen_fails;
            done  <= 1'b1;
            phase <= FINISHED;
          end
        end

        FINISHED: ;

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
