// Power-up, calibration, lock and standby sequence.
module sequencer #(
  parameter int BIAS_CYCLES = 8,  // bias settling before the ring starts
  parameter int RING_CYCLES = 4   // ring start before the divider is released
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       run,
  input  logic       standby_request,
  input  logic       band_manual,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       acquire_done,
  input  logic       acquire_timeout,
  input  logic       lock,
  input  logic       loss,
  input  logic       lock_timeout,
  output logic [3:0] state,
  output logic       search_enable,
  output logic       acquire_enable,
  output logic       lock_enable,
  output logic       lock_lost_event,
  output logic       ring_en,
  output logic       div_rst,
  output logic       iso,
  output logic       preset,
  output logic       fll_en,
  output logic       pump_en,
  output logic       locked,
  output logic       cal_fail
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] RING    = 4'd2;
  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] TRACK   = 4'd5;
  localparam logic [3:0] LOCKED  = 4'd6;
  localparam logic [3:0] STANDBY = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  localparam int TIMER_BITS = $clog2(BIAS_CYCLES + RING_CYCLES);

  logic [3:0]            state_next;
  logic [TIMER_BITS-1:0] timer;
  logic                  timer_clear;
  logic                  lost_once;    // a loss since the last search
  logic                  lost;
  logic                  enter_standby;
  logic                  awake;
  logic                  sleep_ring_en;
  logic                  sleep_div_rst;
  logic                  sleep_iso;
  logic                  sleep_pump_en;

  assign search_enable  = state == SEARCH;
  assign acquire_enable = state == ACQUIRE;
  assign lock_enable    = state == TRACK || state == LOCKED;
  assign lost           = loss || lock_timeout;

  // Warm start: a manual band with standby already requested sleeps straight after the bias time.
  assign enter_standby = run && standby_request
                      && (lock_enable
                          || (state == BIAS && band_manual && timer == TIMER_BITS'(BIAS_CYCLES - 1)));

  // NEXT STATE
  always_comb begin
    state_next = state;
    if (!run) begin
      state_next = IDLE;
    end else if (enter_standby) begin
      state_next = STANDBY;
    end else begin
      case (state)
        IDLE:    state_next = BIAS;
        BIAS:    if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) state_next = RING;
        RING:    if (timer == TIMER_BITS'(RING_CYCLES - 1)) state_next = band_manual ? ACQUIRE : SEARCH;
        SEARCH:  if (search_done) state_next = search_fail ? FAIL : ACQUIRE;
        ACQUIRE: begin
          if (acquire_done)
            state_next = TRACK;
          else if (acquire_timeout && !band_manual)
            state_next = SEARCH;
        end
        TRACK, LOCKED: begin
          if (lost)
            state_next = (lost_once && !band_manual) ? SEARCH : ACQUIRE;
          else if (lock)
            state_next = LOCKED;
        end
        STANDBY: if (awake) state_next = TRACK;
        FAIL:    ;
        default: state_next = IDLE;
      endcase
    end
  end

  assign timer_clear = state_next != state;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      lost_once <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_clear ? '0 : timer + 1'b1;
      if (state_next == SEARCH || state_next == IDLE)
        lost_once <= 1'b0;
      else if (lock_enable && lost && !enter_standby)
        lost_once <= !lost_once;
    end
  end

  assign lock_lost_event = state == LOCKED && lost && run && !enter_standby;

  // STANDBY STEPS
  standby steps (
    .clk_ref,
    .rst_n,
    .enter        (enter_standby),
    .abort        (!run),
    .request      (standby_request),
    .ring_en,
    .div_rst,
    .awake,
    .ring_en_next (sleep_ring_en),
    .div_rst_next (sleep_div_rst),
    .iso_next     (sleep_iso),
    .pump_en_next (sleep_pump_en)
  );

  // OUTPUTS
  // Every output is a flop loaded from the next state, so the analog sees no decode glitch.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ring_en  <= 1'b0;
      div_rst  <= 1'b1;
      iso      <= 1'b1;
      preset   <= 1'b0;
      fll_en   <= 1'b0;
      pump_en  <= 1'b0;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      ring_en  <= !(state_next == IDLE || state_next == BIAS);
      div_rst  <= state_next == IDLE || state_next == BIAS || state_next == RING;
      iso      <= !(state_next == ACQUIRE || state_next == TRACK || state_next == LOCKED);
      preset   <= state_next == SEARCH;
      fll_en   <= state_next == ACQUIRE;
      pump_en  <= state_next == TRACK || state_next == LOCKED;
      locked   <= state_next == LOCKED;
      cal_fail <= state_next == FAIL;
      if (state_next == STANDBY) begin
        ring_en <= sleep_ring_en;
        div_rst <= sleep_div_rst;
        iso     <= sleep_iso;
        pump_en <= sleep_pump_en;
      end
    end
  end

endmodule
