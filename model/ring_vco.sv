// Ring oscillator as a phase integrator with four quadrature clocks.
module ring_vco
  import fit::*, curves::*;
(
  input  logic [4:0] band,
  input  logic       ring_en,
  input  logic       ready,        // bias up
  input  real        temperature,  // C
  input  real        since,        // vctrl(t) from loop_filter
  input  real        base,
  input  real        ramp,
  input  real        decay,
  output real        phase,        // stage 0 in cycles after its locking crossing, at phase_time
  output real        phase_time,
  output real        frequency,    // Hz at phase_time, zero while stopped
  output real        chirp,        // Hz/s at phase_time
  output logic       ck0, ck90, ck180, ck270
);

  localparam real PANEL = 20e-12;  // Simpson step, small against FILTER_TAU
  localparam real DUE = 1e-5;      // cycles, an edge this close to its boundary is taken
  localparam real IDLE_WAIT = 1.0;

  real  start = 0.0;  // s from ring_en rising to the first locking crossing
  real  boundary;     // next quarter of a cycle, 0.25 to 1
  logic running;

  // INPUTS IN FORCE SINCE phase_time
  logic [4:0] band_now;
  real        temperature_now, since_now, base_now, ramp_now, decay_now;

  function automatic real rate(input real t);
    real v;
    v = filter_voltage(t, since_now, base_now, ramp_now, decay_now);
    return tuning(band_now, v) * drift(temperature_now);
  endfunction

  // PHASE INTEGRATOR
  task automatic advance(input real t);
    int  panels;
    real h, sum;
    if (running && t > phase_time) begin
      panels = 2 * $rtoi($ceil((t - phase_time) / (2.0 * PANEL)));
      h = (t - phase_time) / panels;
      sum = rate(phase_time) + rate(t);
      for (int k = 1; k < panels; k++)
        sum += (k % 2 ? 4.0 : 2.0) * rate(phase_time + k * h);
      phase += sum * h / 3.0;
    end
    phase_time = t;
  endtask

  task automatic take_inputs;
    real v;
    band_now = band;
    temperature_now = temperature;
    since_now = since;
    base_now = base;
    ramp_now = ramp;
    decay_now = decay;
    v = filter_voltage(phase_time, since, base, ramp, decay);
    frequency = running ? rate(phase_time) : 0.0;
    chirp = running ? tuning_slope(band, v) * drift(temperature) * filter_slope(phase_time, since, ramp, decay) : 0.0;
  endtask

  // OUTPUTS
  // quarter 0 starts at the locking crossing (ck0 rising), quarter 1 at ck90 rising
  task automatic show(input int quarter);
    {ck0, ck90, ck180, ck270} = quarter == 0 ? 4'b1001 : quarter == 1 ? 4'b1100 : quarter == 2 ? 4'b0110 : 4'b0011;
  endtask

  task automatic restart;
    real cycles;
    cycles = 1.0 - start * rate(phase_time);
    phase = cycles - $floor(cycles);
    if (phase == 0.0) phase = 1.0;
    boundary = $ceil(phase * 4.0) / 4.0;
    show(($rtoi(boundary * 4.0) + 3) % 4);
  endtask

  initial begin
    void'($value$plusargs("ring_start=%f", start));
    phase = 1.0;
    phase_time = 0.0;
    boundary = 1.0;
    running = 1'b0;
    show(3);
    take_inputs;
  end

  always begin : integrate
    real ahead, wait_time;
    ahead = boundary - phase;
    if (!running || frequency <= 0.0)
      wait_time = IDLE_WAIT;
    else if (ahead <= 0.0)
      wait_time = 0.0;
    else if (chirp * ahead > -0.5 * frequency * frequency)
      wait_time = 2.0 * ahead / (frequency + $sqrt(frequency * frequency + 2.0 * chirp * ahead));
    else
      wait_time = ahead / frequency;
    // A wait below the 1 fs precision would round to zero and repeat this step for ever.
    if (running && ahead > 0.0 && wait_time < 1e-15) wait_time = 1e-15;
    fork
      #(wait_time);
      @(band, ring_en, ready, temperature, since, base, ramp, decay);
    join_any
    disable fork;

    advance($realtime);
    if ((ring_en && ready) != running) begin
      running = ring_en && ready;
      take_inputs;
      if (running) restart;
    end
    take_inputs;

    // EDGES
    while (running && phase >= boundary - DUE) begin
      show($rtoi(boundary * 4.0) % 4);
      if (boundary >= 1.0) begin
        phase -= 1.0;
        boundary = 0.25;
      end else
        boundary += 0.25;
    end
  end

endmodule
