// Scenarios of the logic's self-checking bench around the model, chosen by +scenario.
module logic_tb;
  import fit::*, curves::*;

  localparam real T_REF = 1.0 / F_REF;
  localparam logic [3:0] IDLE = 4'd0, SEARCH = 4'd3, ACQUIRE = 4'd4, TRACK = 4'd5, LOCKED = 4'd6,
                         STANDBY = 4'd7, FAIL = 4'd8;
  localparam logic [3:0] CTRL = 4'd0, DIVN = 4'd1, BAND = 4'd2, STATUS = 4'd4;
  localparam logic [7:0] STOP = 8'b000, RUN = 8'b001, RUN_STANDBY = 8'b011, RUN_MANUAL = 8'b101;
  localparam int  MEASURE = 64;          // cycles of the closing measurement
  localparam int  STATUS_LOST = 2;
  localparam real LOCK_ERROR = 5e-12;    // s, sampler error from the lock point at the end
  localparam real HELD_ERROR = 1e-3;     // V, standby droop beyond the leak's own

  // SETTINGS
  string scenario = "cold";
  int    divide = N;
  real   lock_point = 0.0;    // s, sampler.null of the fit
  real   temperature;         // C
  real   temperature_end;     // C, drift and ramp scenarios
  real   ramp_rate = 0.005;   // K a reference cycle
  int    lock_wait = 12000;   // cycles allowed to reach lock
  int    expect_band = 31;    // end band of a calibration that cannot succeed
  int    standby_cycles = 2500;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       bus_write = 1'b0;
  logic [3:0] bus_addr = 4'd0;
  logic [7:0] bus_wdata = 8'd0;
  logic [7:0] bus_rdata;
  logic       ck0, ck90, ck180, ck270, locked, cal_fail;

  pll_model dut (.*);

  // REFERENCE
  // An armed shift stretches one low phase, which moves every later edge as one. It waits for the
  // ring to run (shift_on 1) or for the helper pump (shift_on 2) when asked.
  real  shift = 0.0;
  logic shift_armed = 1'b0;
  int   shift_on = 0;

  initial forever begin
    #(0.5 * T_REF) clk_ref = 1'b1;
    #(0.5 * T_REF) clk_ref = 1'b0;
    if (shift_armed && (shift_on == 0 || (shift_on == 1 && dut.ring_en === 1'b1)
                        || (shift_on == 2 && dut.fll_en === 1'b1))) begin
      shift_armed = 1'b0;
      #(shift);
    end
  end

  task automatic shift_reference(input real delay, input int on);
    shift = delay;
    shift_on = on;
    shift_armed = 1'b1;
  endtask

  // BUS
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    bus_write = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge clk_ref);
    bus_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ref);
    bus_addr = address;
    #(1e-12);
    data = bus_rdata;
  endtask

  // MONITORS
  int  cycle = 0;
  int  quiet = 0;       // reference edges since outside was last seen high
  int  quiet_before = 0, quiet_ended = 0;  // the run that outside last ended, and its edge
  int  ck0_edges = 0;
  real cycles_at [0:63];  // ring cycles at each of the last 64 reference edges

  function automatic real ring_cycles;
    return ck0_edges + dut.ring.phase + dut.ring.frequency * ($realtime - dut.ring.phase_time);
  endfunction

  always @(posedge clk_ref) begin
    cycle++;
    if (dut.outside === 1'b1) begin
      if (quiet > 0) begin
        quiet_before = quiet;
        quiet_ended = cycle;
      end
      quiet = 0;
    end else
      quiet++;
    cycles_at[cycle % 64] = ring_cycles();
  end

  always @(posedge ck0) ck0_edges++;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real ring_period;
    return 1.0 / (dut.divn * F_REF);
  endfunction

  function automatic real lock_offset(input real error);
    return wrap((error - lock_point) / ring_period()) * ring_period();
  endfunction

  // state changes, seen mid-cycle
  logic [3:0] state_seen = IDLE;
  int  searches = 0, acquisitions = 0, handovers = 0, acquire_timeouts = 0, losses = 0, locks = 0;
  int  presets = 0, acquire_start = 0, acquire_cycles = 0, acquire_longest = 0;
  int  quiet_least = 1 << 30;
  real handover_error = 0.0;  // Hz, largest ring frequency error at a handover
  logic preset_seen = 1'b0;

  always @(negedge clk_ref) begin
    logic [3:0] now;
    now = dut.controller.state;
    if (now != state_seen) begin
      // The logic sees outside three edges late, through the synchroniser and its sample flop, so
      // the quiet run may have ended in those edges.
      if (state_seen == ACQUIRE && now == TRACK) begin
        int  run;
        real error;
        handovers++;
        acquire_cycles = cycle - acquire_start;
        if (acquire_cycles > acquire_longest) acquire_longest = acquire_cycles;
        run = quiet == 0 && cycle - quiet_ended <= 3 ? quiet_before : quiet;
        if (run < quiet_least) quiet_least = run;
        error = magnitude((cycles_at[cycle % 64] - cycles_at[(cycle - 32) % 64]) / (32 * T_REF) - dut.divn * F_REF);
        if (error > handover_error) handover_error = error;
      end
      if (state_seen == ACQUIRE && now == SEARCH) acquire_timeouts++;
      if ((state_seen == TRACK || state_seen == LOCKED) && (now == ACQUIRE || now == SEARCH)) losses++;
      if (now == SEARCH) searches++;
      if (now == ACQUIRE) begin
        acquisitions++;
        acquire_start = cycle;
      end
      if (now == LOCKED) locks++;
      state_seen = now;
    end
    if (dut.preset === 1'b1 && !preset_seen) presets++;
    preset_seen = dut.preset === 1'b1;
  end

  // lock declared with the sampler a quarter period or more from the lock point
  int false_locks = 0;

  always @(dut.count0)
    if (locked === 1'b1 && magnitude(lock_offset(dut.error0)) >= 0.25 * ring_period()) false_locks++;

  // WAITS
  task automatic await_state(input logic [3:0] target, input int limit, output bit reached);
    int start;
    start = cycle;
    while (dut.controller.state != target && cycle - start < limit) @(negedge clk_ref);
    reached = dut.controller.state == target;
  endtask

  // FAIL holds until run is cleared, so the wait ends there too.
  task automatic await_lock(input int limit, output bit reached, output int cycles);
    int start;
    start = cycle;
    while (locked !== 1'b1 && dut.controller.state != FAIL && cycle - start < limit) @(negedge clk_ref);
    reached = locked === 1'b1;
    cycles = cycle - start;
  endtask

  task automatic await_unlock(input int limit, output bit dropped);
    int start;
    start = cycle;
    while (locked === 1'b1 && cycle - start < limit) @(negedge clk_ref);
    dropped = locked !== 1'b1;
  endtask

  // After MEASURE cycles of lock, the worst sampler error from the lock point over MEASURE more and
  // the ring cycles over them. The cycles are read from the ring's phase, since a CK0 edge close to a
  // reference edge would make an edge count off by one.
  task automatic measure(output real worst, output real cycles, output bit held);
    real first;
    worst = 0.0;
    held = 1'b1;
    repeat (MEASURE) begin
      @(negedge clk_ref);
      if (locked !== 1'b1) held = 1'b0;
    end
    @(posedge clk_ref);
    first = ring_cycles();
    repeat (MEASURE) begin
      @(dut.count0);
      if (magnitude(lock_offset(dut.error0)) > worst) worst = magnitude(lock_offset(dut.error0));
      if (locked !== 1'b1) held = 1'b0;
    end
    @(posedge clk_ref);
    cycles = ring_cycles() - first;
  endtask

  // CHECKS
  int checks_failed = 0;

  task automatic check(input string name, input bit pass, input string values);
    if (!pass) checks_failed++;
    $display("check name=%s pass=%0d%s", name, pass, values);
  endtask

  task automatic check_lock_end;
    real worst, cycles;
    bit  held;
    measure(worst, cycles, held);
    check("lock_error", held && worst <= LOCK_ERROR, $sformatf(" worst_ps=%.3f held=%0d", worst * 1e12, held));
    check("frequency", magnitude(cycles - MEASURE * dut.divn) < 0.5,
          $sformatf(" ring_cycles=%.4f expected=%0d error_hz=%.4e", cycles, MEASURE * dut.divn,
                    (cycles - MEASURE * dut.divn) / (MEASURE * T_REF)));
  endtask

  // band whose frequency at vmid is nearest the target, and whether a chosen band is as good
  // within one count of the search
  function automatic int nearest_band(input real target);
    real best, distance;
    nearest_band = 0;
    best = 1e30;
    for (int band = 0; band < 32; band++) begin
      distance = magnitude(tuning(band, FILTER_VMID) * drift(temperature) - target);
      if (distance < best) begin
        best = distance;
        nearest_band = band;
      end
    end
  endfunction

  function automatic bit band_acceptable(input int chosen, input real target);
    int  nearest;
    real best, other;
    nearest = nearest_band(target);
    if (chosen == nearest) return 1'b1;
    if (chosen != nearest - 1 && chosen != nearest + 1) return 1'b0;
    best = magnitude(tuning(nearest, FILTER_VMID) * drift(temperature) - target);
    other = magnitude(tuning(chosen, FILTER_VMID) * drift(temperature) - target);
    return other - best < target / 256.0;
  endfunction

  task automatic check_band(input string name, input int chosen);
    real target;
    target = dut.divn * F_REF;
    check(name, band_acceptable(chosen, target),
          $sformatf(" band=%0d nearest=%0d vmid_frequency_hz=%.6e target_hz=%.6e temperature=%.2f", chosen,
                    nearest_band(target), tuning(chosen, FILTER_VMID) * drift(temperature), target, temperature));
  endtask

  // SEQUENCES
  // rst_n falls after time 0, so the divided-domain flops see the reset too
  task automatic power_up;
    #(1e-9) rst_n = 1'b0;
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
  endtask

  // cold start with the band search, up to lock; returns the searched band
  task automatic cold_start(output int chosen, output bit reached, output int cycles);
    bit searched;
    power_up();
    write(DIVN, 8'(divide));
    write(CTRL, RUN);
    await_state(ACQUIRE, 3000, searched);
    repeat (2) @(negedge clk_ref);
    chosen = dut.band;
    await_lock(lock_wait, reached, cycles);
  endtask

  // Warm start at the fit's band with vctrl at its lock voltage, as the loop bench starts. Clearing
  // band_manual in standby keeps BAND in use until a second loss, which then searches.
  task automatic warm_start(output bit reached, output int cycles);
    bit asleep;
    power_up();
    write(CTRL, RUN_STANDBY | RUN_MANUAL);
    write(DIVN, 8'(divide));
    write(BAND, 8'(RING_BAND_USED));
    await_state(STANDBY, 16, asleep);
    dut.filter.start(lock_voltage(RING_BAND_USED, temperature, divide * F_REF));
    write(CTRL, RUN_STANDBY);
    write(CTRL, RUN);
    await_lock(lock_wait, reached, cycles);
  endtask

  task automatic wake_at(input real error);
    real nominal;
    // The ring restarts at the ring_en edge and the first pumped sample comes one period later, so
    // the shift is a whole ring period less what it gains.
    nominal = wrap(SAMPLER_DELAY / ring_period()) * ring_period();
    shift_reference(reference_shift(error, nominal, ring_period()), 1);
    write(CTRL, RUN);
  endtask

  // SCENARIOS
  task automatic cold;
    int chosen, cycles;
    bit reached;
    cold_start(chosen, reached, cycles);
    check_band("band", chosen);
    check("lock", reached && searches == 1 && losses == 0,
          $sformatf(" cycles=%0d searches=%0d acquisitions=%0d losses=%0d acquire_cycles=%0d", cycles, searches,
                    acquisitions, losses, acquire_longest));
    check("handover", handovers >= 1 && quiet_least >= dut.controller.acquire.HANDOVER,
          $sformatf(" handovers=%0d quiet_least=%0d error_hz=%.4e", handovers, quiet_least, handover_error));
    check_lock_end();
  endtask

  task automatic cannot_calibrate;
    bit  failed, still;
    int  chosen, start;
    real v_start, t_start, droop;
    logic [12:0] codes;
    power_up();
    write(DIVN, 8'(divide));
    write(CTRL, RUN);
    start = cycle;
    await_state(FAIL, 3000, failed);
    repeat (2) @(negedge clk_ref);
    chosen = dut.band;
    check("cal_fail", failed && cal_fail === 1'b1,
          $sformatf(" cycles=%0d state=%0d band=%0d", cycle - start, dut.controller.state, chosen));
    check("end_band", chosen == expect_band, $sformatf(" band=%0d expected=%0d", chosen, expect_band));

    // nothing moves but the held vctrl's leak
    still = 1'b1;
    codes = {dut.band, dut.divn, dut.pulse};
    v_start = dut.vctrl_now();
    t_start = $realtime;
    repeat (256) begin
      @(negedge clk_ref);
      if (cal_fail !== 1'b1 || locked !== 1'b0 || dut.pump_en !== 1'b0 || dut.fll_en !== 1'b0 || dut.iso !== 1'b1
          || dut.preset !== 1'b0 || dut.pump_current != 0.0 || dut.helper_current != 0.0
          || {dut.band, dut.divn, dut.pulse} != codes || dut.controller.state != FAIL)
        still = 1'b0;
    end
    droop = FILTER_LEAK * ($realtime - t_start) / FILTER_C;
    check("still", still && magnitude(dut.vctrl_now() - v_start - droop) < 1e-6,
          $sformatf(" cycles=256 vctrl_move_v=%.4e leak_droop_v=%.4e locks=%0d", dut.vctrl_now() - v_start, droop,
                    locks));
  endtask

  // C1: manual band, vctrl set for a frequency error, reference shifted once the helper runs
  task automatic handover;
    real errors [0:3] = '{-20e6, -6e6, 6e6, 20e6};  // Hz from N times the reference
    real phases [0:3] = '{0.15, 0.65, 0.4, 0.9};    // reference periods of shift
    bit  reached;
    int  cycles, failed, slowest;
    failed = 0;
    slowest = 0;
    power_up();
    write(BAND, 8'(RING_BAND_USED));
    for (int k = 0; k < 4; k++) begin
      int losses_before;
      write(CTRL, STOP);
      repeat (4) @(negedge clk_ref);
      dut.filter.start(lock_voltage(RING_BAND_USED, temperature, N * F_REF + errors[k]));
      shift_reference(phases[k] * T_REF, 2);
      losses_before = losses;
      write(CTRL, RUN_MANUAL);
      await_lock(lock_wait, reached, cycles);
      if (!reached || losses != losses_before) failed++;
      if (cycles > slowest) slowest = cycles;
      $display("check name=attempt_%0d pass=%0d offset_hz=%.3e phase=%.2f cycles=%0d acquire_cycles=%0d", k,
               reached && losses == losses_before, errors[k], phases[k], cycles, acquire_cycles);
      if (!(reached && losses == losses_before)) checks_failed++;
    end
    check("handover", handovers >= 4 && quiet_least >= dut.controller.acquire.HANDOVER,
          $sformatf(" handovers=%0d quiet_least=%0d error_hz=%.4e acquire_cycles=%0d", handovers, quiet_least,
                    handover_error, acquire_longest));
    check("locks", failed == 0, $sformatf(" failed=%0d slowest=%0d", failed, slowest));
  endtask

  // C2: temperature ramps out of the band's reach as acquisition starts
  task automatic drift_out;
    int  chosen, cycles, start;
    bit  reached, acquiring;
    real from;
    power_up();
    write(DIVN, 8'(divide));
    write(CTRL, RUN);
    await_state(ACQUIRE, 3000, acquiring);
    repeat (2) @(negedge clk_ref);
    chosen = dut.band;
    from = temperature;
    start = cycle;
    for (int k = 1; k <= 100; k++) begin
      @(negedge clk_ref);
      temperature = from + (temperature_end - from) * k / 100.0;
    end
    await_lock(lock_wait, reached, cycles);
    check("limit", acquire_timeouts >= 1 && searches >= 2,
          $sformatf(" limit=%0d timeouts=%0d searches=%0d first_band=%0d", dut.controller.acquire.LIMIT,
                    acquire_timeouts, searches, chosen));
    check("relock", reached, $sformatf(" cycles=%0d losses=%0d temperature=%.2f", cycle - start, losses, temperature));
    check_band("band", dut.band);
    check_lock_end();
  endtask

  // R6: standby from lock and wake
  task automatic standby;
    int   cycles, searches_before, acquisitions_before, presets_before;
    bit   reached, entered, cleared, kept;
    real  v_before, v_wake, t_before, droop;
    logic [12:0] codes;
    logic [7:0]  status;
    warm_start(reached, cycles);
    check("lock", reached, $sformatf(" cycles=%0d", cycles));
    repeat (MEASURE) @(negedge clk_ref);

    searches_before = searches;
    acquisitions_before = acquisitions;
    presets_before = presets;
    codes = {dut.band, dut.divn, dut.pulse};
    v_before = dut.vctrl_now();
    t_before = $realtime;
    write(CTRL, RUN_STANDBY);
    await_state(STANDBY, 8, entered);

    // lock_detect frozen and cleared, nothing locked, codes kept
    cleared = 1'b1;
    kept = 1'b1;
    repeat (standby_cycles) begin
      @(negedge clk_ref);
      if (locked !== 1'b0 || dut.controller.detect.lock !== 1'b0 || dut.controller.detect.loss !== 1'b0
          || dut.controller.detect.good != 0 || dut.controller.detect.history != 0
          || dut.controller.lock_enable !== 1'b0)
        cleared = 1'b0;
      if ({dut.band, dut.divn, dut.pulse} != codes) kept = 1'b0;
    end
    v_wake = dut.vctrl_now();
    droop = FILTER_LEAK * ($realtime - t_before) / FILTER_C;
    check("detector_cleared", entered && cleared, $sformatf(" standby_cycles=%0d", standby_cycles));
    check("vctrl_held", magnitude(v_wake - v_before - droop) <= HELD_ERROR,
          $sformatf(" before_v=%.6f wake_v=%.6f move_v=%.4e leak_droop_v=%.4e", v_before, v_wake, v_wake - v_before,
                    droop));

    write(CTRL, RUN);
    await_lock(600, reached, cycles);
    if ({dut.band, dut.divn, dut.pulse} != codes) kept = 1'b0;
    read(STATUS, status);
    check("relock", reached && acquisitions == acquisitions_before && searches == searches_before
                    && !status[STATUS_LOST],
          $sformatf(" cycles=%0d acquisitions=%0d searches=%0d lock_lost=%0d", cycles,
                    acquisitions - acquisitions_before, searches - searches_before, status[STATUS_LOST]));
    check("no_preset", presets == presets_before, $sformatf(" presets=%0d", presets - presets_before));
    check("codes_kept", kept, $sformatf(" band=%0d divn=%0d pulse=%0d", dut.band, dut.divn, dut.pulse));
    check_lock_end();
  endtask

  // R4: wake with the first sample half a period from the lock point
  task automatic null_wake;
    int  cycles, false_before;
    bit  reached, entered;
    real first;
    warm_start(reached, cycles);
    check("lock", reached, $sformatf(" cycles=%0d", cycles));
    repeat (MEASURE) @(negedge clk_ref);
    write(CTRL, RUN_STANDBY);
    await_state(STANDBY, 8, entered);
    repeat (MEASURE) @(negedge clk_ref);

    false_before = false_locks;
    wake_at(lock_point + 0.5 * ring_period());
    wait (dut.pump_en === 1'b1);
    @(dut.count0);
    first = dut.error0;
    check("at_null", magnitude(wrap((first - lock_point) / ring_period() - 0.5)) * ring_period() < 1e-12,
          $sformatf(" first_error_ps=%.3f lock_point_ps=%.3f", first * 1e12, lock_point * 1e12));
    await_lock(lock_wait, reached, cycles);
    check("no_false_lock", false_locks == false_before,
          $sformatf(" false_samples=%0d cycles=%0d acquisitions=%0d searches=%0d", false_locks - false_before,
                    cycles, acquisitions, searches));
    check("relock", reached, $sformatf(" cycles=%0d", cycles));
    check_lock_end();
  endtask

  // loss of lock by reference phase jumps: the first acquires again, the second searches
  task automatic loss;
    int  cycles, searches_before, acquisitions_before;
    bit  reached, lost;
    logic [7:0] status;
    real jump;
    warm_start(reached, cycles);
    check("lock", reached, $sformatf(" cycles=%0d", cycles));
    repeat (MEASURE) @(negedge clk_ref);
    // Whole ring periods, so only dz_pfd sees the jump. A jump that moves the sampler by a quarter
    // period or more would trip lock_at_null for the samples lock_detect needs to see the loss.
    jump = $floor(0.5 * T_REF / ring_period() + 0.5) * ring_period();

    searches_before = searches;
    acquisitions_before = acquisitions;
    shift_reference(jump, 0);
    await_unlock(MEASURE, lost);
    await_lock(lock_wait, reached, cycles);
    read(STATUS, status);
    check("first_loss", lost && reached && status[STATUS_LOST] && searches == searches_before
                        && acquisitions == acquisitions_before + 1,
          $sformatf(" cycles=%0d lock_lost=%0d acquisitions=%0d searches=%0d", cycles, status[STATUS_LOST],
                    acquisitions - acquisitions_before, searches - searches_before));
    write(STATUS, 8'b0000_0100);
    repeat (MEASURE) @(negedge clk_ref);

    searches_before = searches;
    shift_reference(jump, 0);
    await_unlock(MEASURE, lost);
    await_lock(lock_wait, reached, cycles);
    read(STATUS, status);
    check("second_loss", lost && reached && status[STATUS_LOST] && searches == searches_before + 1,
          $sformatf(" cycles=%0d lock_lost=%0d searches=%0d", cycles, status[STATUS_LOST], searches - searches_before));
    check_band("band", dut.band);
    check_lock_end();
  endtask

  // R9: calibration at one end of the range, then a ramp to the other while locked. The ramp runs at
  // ramp_rate while the loop holds lock, well inside the pump's slew, and at ten times that once
  // lock is lost, since a real ramp is far slower than any search.
  task automatic ramp;
    int  chosen, cycles, start, losses_before, loss_cycle;
    bit  reached, held;
    real from, direction, v_lock, v_low, v_high, loss_temperature;
    cold_start(chosen, reached, cycles);
    check_band("band", chosen);
    check("lock", reached, $sformatf(" cycles=%0d temperature=%.2f", cycles, temperature));
    repeat (MEASURE) @(negedge clk_ref);

    from = temperature;
    direction = temperature_end > from ? 1.0 : -1.0;
    v_lock = dut.vctrl_now();
    v_low = v_lock;
    v_high = v_lock;
    losses_before = losses;
    loss_cycle = -1;
    loss_temperature = temperature_end;
    held = 1'b1;
    start = cycle;
    while (temperature != temperature_end) begin
      @(negedge clk_ref);
      if (held && losses > losses_before) begin
        held = 1'b0;
        loss_cycle = cycle - start;
        loss_temperature = temperature;
      end
      if (held) begin
        if (dut.vctrl_now() < v_low) v_low = dut.vctrl_now();
        if (dut.vctrl_now() > v_high) v_high = dut.vctrl_now();
      end
      temperature += direction * ramp_rate * (held ? 1.0 : 10.0);
      if (direction * (temperature - temperature_end) > 0.0) temperature = temperature_end;
    end
    await_lock(lock_wait, reached, cycles);
    $display("report name=drift from=%.2f to=%.2f lock_v=%.6f held_low_v=%.6f held_high_v=%.6f loss_cycle=%0d loss_temperature=%.2f ramp_cycles=%0d losses=%0d acquisitions=%0d timeouts=%0d searches=%0d cal_fail=%0d",
             from, temperature_end, v_lock, v_low, v_high, loss_cycle, loss_temperature, cycle - start - cycles,
             losses - losses_before, acquisitions, acquire_timeouts, searches, cal_fail);
    check("relock", reached, $sformatf(" cycles=%0d cal_fail=%0d state=%0d", cycles, cal_fail, dut.controller.state));
    check_band("end_band", dut.band);
    check_lock_end();
  endtask

  // RUN
  initial begin
    temperature = TEMP;
    temperature_end = TEMP;
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("divide=%d", divide));
    void'($value$plusargs("lock_point=%f", lock_point));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("temperature_end=%f", temperature_end));
    void'($value$plusargs("ramp_rate=%f", ramp_rate));
    void'($value$plusargs("lock_wait=%d", lock_wait));
    void'($value$plusargs("expect_band=%d", expect_band));
    void'($value$plusargs("standby_cycles=%d", standby_cycles));
    $display("setting divide=%0d lock_point=%.6e temperature=%.3f temperature_end=%.3f lock_wait=%0d", divide,
             lock_point, temperature, temperature_end, lock_wait);

    if (scenario == "cold") cold();
    else if (scenario == "calibrate") cannot_calibrate();
    else if (scenario == "handover") handover();
    else if (scenario == "drift") drift_out();
    else if (scenario == "standby") standby();
    else if (scenario == "null") null_wake();
    else if (scenario == "loss") loss();
    else if (scenario == "ramp") ramp();
    else begin
      $display("unknown scenario %s", scenario);
      $finish;
    end
    $display("summary cycles=%0d checks_failed=%0d failures=%0d", cycle, checks_failed, dut.failures);
    $finish;
  end

endmodule
