// Control logic of the boxelder-quad PLL in the reference clock domain.
module pll_ctrl (
  input  logic       clk_ref,       // reference clock, 250 MHz
  input  logic       rst_n,         // asynchronous assert, synchronous release
  input  logic       clk_div,       // divided ring clock, up to 600 MHz
  input  logic       outside,       // dz_pfd, asynchronous
  input  logic       outside_wide,  // dz_pfd, asynchronous
  input  logic       null_q,        // null comparator, asynchronous
  input  logic       bus_write,     // register bus, synchronous to clk_ref
  input  logic [3:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  output logic [4:0] band,
  output logic [4:0] divn,
  output logic [2:0] pulse,
  output logic       ring_en, pump_en, fll_en, iso, preset, div_rst,
  output logic       locked, cal_fail
);

  localparam int COUNT_BITS = 10;  // 614 divided cycles a window at 600 MHz

  logic                  run;
  logic                  standby_request;
  logic                  band_manual;
  logic [4:0]            band_code;
  logic [3:0]            state;
  logic                  lock_lost_event;
  logic                  outside_sync;
  logic                  outside_wide_sync;
  logic                  null_sync;
  logic [COUNT_BITS-1:0] gray_div;
  logic [COUNT_BITS-1:0] gray_ref;
  logic                  search_enable;
  logic                  search_done;
  logic                  search_fail;
  logic [4:0]            search_band;
  logic                  searched;     // the band comes from the search
  logic                  acquire_enable;
  logic                  acquire_done;
  logic                  acquire_timeout;
  logic                  lock_enable;
  logic                  lock;
  logic                  loss;
  logic                  lock_timeout;

  // REGISTERS
  regs registers (
    .clk_ref,
    .rst_n,
    .bus_write,
    .bus_addr,
    .bus_wdata,
    .bus_rdata,
    .run,
    .standby_request,
    .band_manual,
    .divn,
    .band_code,
    .pulse,
    .locked,
    .cal_fail,
    .lock_lost_event,
    .state,
    .band_used (band)
  );

  // DETECTOR INPUTS
  synchroniser #(.WIDTH(3)) detector_sync (
    .clk   (clk_ref),
    .rst_n,
    .d     ({outside, outside_wide, null_q}),
    .q     ({outside_sync, outside_wide_sync, null_sync})
  );

  // DIVIDED CLOCK COUNT
  gray_counter #(.WIDTH(COUNT_BITS)) divided_count (
    .clk_div,
    .rst_n,
    .gray (gray_div)
  );

  // Each bit crosses on its own, which is safe because the Gray register moves one bit a divided cycle.
  synchroniser #(.WIDTH(COUNT_BITS)) count_sync (
    .clk   (clk_ref),
    .rst_n,
    .d     (gray_div),
    .q     (gray_ref)
  );

  // SEQUENCE
  sequencer control (
    .clk_ref,
    .rst_n,
    .run,
    .standby_request,
    .band_manual,
    .search_done,
    .search_fail,
    .acquire_done,
    .acquire_timeout,
    .lock,
    .loss,
    .lock_timeout,
    .state,
    .search_enable,
    .acquire_enable,
    .lock_enable,
    .lock_lost_event,
    .ring_en,
    .div_rst,
    .iso,
    .preset,
    .fll_en,
    .pump_en,
    .locked,
    .cal_fail
  );

  band_search #(.COUNT_BITS(COUNT_BITS)) search (
    .clk_ref,
    .rst_n,
    .enable (search_enable),
    .gray   (gray_ref),
    .band   (search_band),
    .done   (search_done),
    .fail   (search_fail)
  );

  acquisition acquire (
    .clk_ref,
    .rst_n,
    .enable    (acquire_enable),
    .outside   (outside_sync),
    .null_high (null_sync),
    .done      (acquire_done),
    .timeout   (acquire_timeout)
  );

  lock_detect detect (
    .clk_ref,
    .rst_n,
    .enable       (lock_enable),
    .outside_wide (outside_wide_sync),
    .null_high    (null_sync),
    .lock,
    .loss,
    .timeout      (lock_timeout)
  );

  // BAND IN USE
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      searched <= 1'b0;
      band     <= 5'd16;
    end else begin
      if (!run)
        searched <= 1'b0;
      else if (search_enable)
        searched <= 1'b1;
      band <= (band_manual || !searched) ? band_code : search_band;
    end
  end

endmodule
