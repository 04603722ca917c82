// Lock, standby with the held filter leaking, and wake at one given phase: the sampler error of every cycle.
module relock_tb;
  import fit::*, curves::*;

  localparam real T_REF = 1.0 / F_REF;
  localparam logic [7:0] RUN_STANDBY = 8'b0000_0111;  // run, standby, band_manual
  localparam logic [7:0] RUN = 8'b0000_0101;
  localparam logic [3:0] STANDBY = 4'd7;
  localparam int POINT_SAMPLES = 8;

  real wake = 0.0;         // s, first pumped sample after wake, from the locking crossing
  real lock_error = 0.0;   // s, first pumped sample of the warm start
  real standby = 10e-6;    // s with iso set
  real kick = 0.0;         // V, step of vctrl as iso closes at wake
  real temperature;        // C, the fit's own by default
  int  settle = 48;        // reference cycles in lock before standby is requested
  int  cycles = 100;       // reference cycles from the wake edge

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       bus_write = 1'b0;
  logic [3:0] bus_addr = 4'd0;
  logic [7:0] bus_wdata = 8'd0;
  logic [7:0] bus_rdata;
  logic       ck0, ck90, ck180, ck270, locked, cal_fail;

  pll_model dut (.*);

  // REFERENCE
  // The low phase after the edge that starts the ring is stretched by shift, which moves every
  // later edge as one.
  real  shift = 0.0;
  logic shift_armed = 1'b0;
  int   edges = 0;

  initial forever begin
    #(0.5 * T_REF) clk_ref = 1'b1;
    edges++;
    #(0.5 * T_REF) clk_ref = 1'b0;
    if (shift_armed && dut.ring_en === 1'b1) begin
      shift_armed = 1'b0;
      #(shift);
    end
  end

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    bus_write = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge clk_ref);
    bus_write = 1'b0;
  endtask

  // Shift that puts the first pumped sample `target` after the locking crossing, for a ring that
  // restarts on its edge and runs N cycles a reference period.
  function automatic real shift_for(input real target);
    real nominal;
    nominal = wrap((SAMPLER_DELAY - dut.ring.start) / T_RING) * T_RING;
    return reference_shift(target, nominal, T_RING);
  endfunction

  // Wake: the write clearing standby is taken on edge wake_edge, and every sample after the
  // ring starts is reported with its edge counted from there.
  task automatic wake_up(input real target, output int wake_edge);
    shift = shift_for(target);
    shift_armed = 1'b1;
    @(negedge clk_ref);
    bus_write = 1'b1;
    bus_addr = 4'd0;
    bus_wdata = RUN;
    @(posedge clk_ref);
    wake_edge = edges;
    @(negedge clk_ref);
    bus_write = 1'b0;
  endtask

  // The fit measures band_used alone, so a run that leaves it fails.
  always @(dut.count0)
    if (dut.ring_en === 1'b1 && dut.band !== 5'(RING_BAND_USED)) dut.fail("band_left");

  // SCENARIO
  initial begin
    real lock_vctrl, lock_point, iso_start, iso_end, entry_vctrl, wake_vctrl;
    int  wake_edge, lock_edge;
    temperature = TEMP;
    void'($value$plusargs("wake=%f", wake));
    void'($value$plusargs("lock_error=%f", lock_error));
    void'($value$plusargs("standby=%f", standby));
    void'($value$plusargs("kick=%f", kick));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("cycles=%d", cycles));

    // WARM START AND LOCK
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    write(4'd0, RUN_STANDBY);
    write(4'd1, 8'(N));
    write(4'd2, 8'(RING_BAND_USED));
    write(4'd3, 8'(PUMP_CODE));
    wait (dut.controller.state == STANDBY);
    repeat (2) @(negedge clk_ref);
    lock_vctrl = lock_voltage(RING_BAND_USED, temperature, N * F_REF);
    dut.filter.start(lock_vctrl);
    $display("setting wake=%.6e lock_error=%.6e standby=%.6e temperature=%.6e lock_vctrl=%.9e cycles=%0d",
             wake, lock_error, standby, temperature, lock_vctrl, cycles);
    wake_up(lock_error, wake_edge);
    wait (locked === 1'b1);
    lock_edge = edges - wake_edge;
    // the lock point is the mean error of the last samples before standby
    lock_point = 0.0;
    for (int index = 0; index < settle; index++) begin
      @(dut.count0);
      if (index >= settle - POINT_SAMPLES) lock_point += dut.error0 / POINT_SAMPLES;
    end

    // STANDBY
    write(4'd0, RUN_STANDBY);
    wait (dut.iso === 1'b1);
    iso_start = $realtime;
    entry_vctrl = dut.vctrl_now();
    wait (dut.controller.state == STANDBY);
    // The wake clears iso two edges after its write.
    #(standby - 2.0 * T_REF - ($realtime - iso_start));
    wake_up(wake, wake_edge);
    wait (dut.iso === 1'b0);
    iso_end = $realtime;
    wake_vctrl = dut.vctrl_now();
    // The charge that the pump node gathered in standby lands on C2 as iso closes, as measured on
    // transistors, and then spreads through R onto C1.
    if (kick != 0.0) begin
      dut.filter.settle($realtime);
      dut.filter.charge += FILTER_C2 * kick;
      dut.filter.across += kick;
      dut.filter.publish;
    end
    $display("setting first_lock_edge=%0d lock_point=%.6e standby_time=%.6e entry_vctrl=%.9e wake_vctrl=%.9e shift=%.6e kick=%.6e",
             lock_edge, lock_point, iso_end - iso_start, entry_vctrl, wake_vctrl, shift, kick);

    // RELOCK
    // one line a pumped sample, the first on the edge after the ring starts
    for (int index = 0; edges - wake_edge < cycles; ) begin
      @(dut.count0);
      if (dut.pump_en === 1'b1) begin
        $display("cycle index=%0d edge=%0d time=%.9e error=%.6e held=%.6e vctrl=%.9e locked=%0d state=%0d outside=%0d outside_wide=%0d",
                 index, edges - wake_edge, $realtime, dut.error0, dut.hold0p - dut.hold0n, dut.vctrl_now(), locked,
                 dut.controller.state, dut.outside, dut.outside_wide);
        index++;
      end
    end
    $display("summary cycles=%0d failures=%0d", cycles, dut.failures);
    $finish;
  end

endmodule
