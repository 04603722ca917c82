// Real-number model of the boxelder-quad loop around pll_ctrl.
module pll_model
  import fit::*, curves::*;
(
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       bus_write,
  input  logic [3:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  input  real        temperature,  // C
  output logic       ck0, ck90, ck180, ck270,
  output logic       locked,
  output logic       cal_fail
);

  localparam real COMPARE_DELAY = 20e-12;  // comparator clock after the sampling instant
  localparam logic [3:0] STANDBY = 4'd7;

  logic [4:0] band, divn;
  logic [2:0] pulse;
  logic       ring_en, pump_en, fll_en, iso, preset, div_rst;
  logic       div, up, dn, outside, outside_wide, null_q, ready;
  logic       hold0, hold2, compare_clock;
  real        since, base, ramp, decay, vctrl;
  real        phase, phase_time, frequency, chirp;
  real        error0, hold0p, hold0n, error2, hold2p, hold2n;
  real        pump_current, helper_current;
  int         count0, count2;

  // LOGIC
  pll_ctrl controller (
    .clk_ref, .rst_n, .clk_div (div), .outside, .outside_wide, .null_q,
    .bus_write, .bus_addr, .bus_wdata, .bus_rdata,
    .band, .divn, .pulse, .ring_en, .pump_en, .fll_en, .iso, .preset, .div_rst, .locked, .cal_fail
  );

  // BIAS
  bias bias_block (.ready);

  // OSCILLATOR
  ring_vco ring (
    .band, .ring_en, .ready, .temperature, .since, .base, .ramp, .decay,
    .phase, .phase_time, .frequency, .chirp, .ck0, .ck90, .ck180, .ck270
  );

  // SAMPLERS
  // stage 0 feeds the pump, stage 2 the null comparator
  sampler #(.STAGE(0)) sample0 (
    .ref_clk (clk_ref), .phase, .phase_time, .frequency, .chirp,
    .hold (hold0), .error (error0), .holdp (hold0p), .holdn (hold0n), .count (count0)
  );

  sampler #(.STAGE(2)) sample2 (
    .ref_clk (clk_ref), .phase, .phase_time, .frequency, .chirp,
    .hold (hold2), .error (error2), .holdp (hold2p), .holdn (hold2n), .count (count2)
  );

  always @(hold2) compare_clock <= #(COMPARE_DELAY) hold2;

  // stage 2 sits at its minimum when stage 0 crosses upward, so the comparator reads it inverted
  null_comparator compare (.clk (compare_clock), .inp (hold2n), .inn (hold2p), .q (null_q));

  // PUMPS AND FILTER
  // a late ring leaves a negative sample, and the measured pump turns it into charge that raises vctrl
  gm_pump pump (
    .hold (hold0), .holdp (hold0p), .holdn (hold0n), .pulse, .pump_en, .ready, .current (pump_current)
  );

  divider divide (.ck0, .divn, .div_rst, .div);

  dz_pfd pfd (.ref_clk (clk_ref), .div, .rst (div_rst), .up, .dn, .outside, .outside_wide);

  fll_pump helper (.up, .dn, .fll_en, .ready, .current (helper_current));

  loop_filter filter (
    .pump (pump_current), .helper (helper_current), .iso, .preset, .vctrl, .since, .base, .ramp, .decay
  );

  // RUN LIMIT
  // A scenario that never reaches its end stops here after cycle_limit reference cycles.
  int reference_cycles = 0;
  int cycle_limit = 100000;

  initial void'($value$plusargs("cycle_limit=%d", cycle_limit));

  always @(posedge clk_ref) begin
    reference_cycles++;
    if (reference_cycles > cycle_limit) begin
      $display("limit name=cycle_limit cycles=%0d", cycle_limit);
      $finish;
    end
  end

  // ASSERTIONS
  int failures = 0;

  task automatic fail(input string name);
    failures++;
    $display("assertion name=%s time=%.6e", name, $realtime);
  endtask

  function automatic real vctrl_now;
    return filter_voltage($realtime, since, base, ramp, decay);
  endfunction

  // vctrl inside the control window while locked
  always @(posedge hold0)
    if (locked === 1'b1)
      assert (vctrl_now() >= RING_V_LOW && vctrl_now() <= RING_V_HIGH) else fail("vctrl_window");

  // lock never held with the sampler a quarter period or more from the lock point
  always @(count0)
    if (locked === 1'b1)
      assert (wrap((error0 - SAMPLER_NULL) / T_RING) < 0.25 && wrap((error0 - SAMPLER_NULL) / T_RING) > -0.25)
        else fail("lock_at_null");

  // while the ring is stopped, no pump current and the filter isolated
  always @(ring_en, iso, pump_current, helper_current)
    if (ring_en === 1'b0 && rst_n === 1'b1)
      assert (pump_current == 0.0 && helper_current == 0.0 && iso === 1'b1) else fail("standby_pumps");

  // every code kept across standby, checked edge to edge on the values before the edge
  logic [3:0]  state_before = '0;
  logic [12:0] codes_before = '0;

  always @(posedge clk_ref) begin
    if (state_before == STANDBY && controller.state == STANDBY)
      assert ({band, divn, pulse} == codes_before) else fail("standby_codes");
    state_before = controller.state;
    codes_before = {band, divn, pulse};
  end

  // the ring must not start before the bias is up
  always @(posedge ring_en)
    assert (ready) else fail("ring_before_bias");

endmodule
