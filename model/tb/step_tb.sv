// Reference phase step from lock: the sampler error of every reference cycle.
module step_tb;
  import fit::*, curves::*;

  localparam real T_REF = 1.0 / F_REF;
  localparam logic [7:0] RUN_STANDBY = 8'b0000_0111;  // run, standby, band_manual
  localparam logic [7:0] RUN = 8'b0000_0101;
  localparam logic [3:0] STANDBY = 4'd7;

  real step = 20e-12;   // s, first pumped sample after the locking crossing
  real temperature;     // C, the fit's own by default
  real ring_start = 0.0;
  int  cycles = 48;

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

  initial forever begin
    #(0.5 * T_REF) clk_ref = 1'b1;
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

  // SCENARIO
  initial begin
    real lock_vctrl, nominal;
    temperature = TEMP;
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("ring_start=%f", ring_start));
    void'($value$plusargs("cycles=%d", cycles));

    // warm start into standby at band_used, as the loop bench's wrapper does
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    write(4'd0, RUN_STANDBY);
    write(4'd1, 8'(N));
    write(4'd2, 8'(RING_BAND_USED));
    write(4'd3, 8'(PUMP_CODE));
    wait (dut.controller.state == STANDBY);
    repeat (2) @(negedge clk_ref);

    // The ring starts ring_start after its edge and runs N cycles a reference period at the lock
    // voltage, so the first pumped sample, one period later, would land at nominal without the shift.
    lock_vctrl = lock_voltage(RING_BAND_USED, temperature, N * F_REF);
    dut.filter.start(lock_vctrl);
    nominal = wrap((SAMPLER_DELAY - ring_start) / T_RING) * T_RING;
    shift = reference_shift(step, nominal, T_RING);
    shift_armed = 1'b1;
    $display("setting step=%.6e temperature=%.6e lock_vctrl=%.9e shift=%.6e ring_start=%.6e cycles=%0d",
             step, temperature, lock_vctrl, shift, ring_start, cycles);
    write(4'd0, RUN);

    // first sample with the pump on, then one a cycle
    wait (dut.pump_en === 1'b1);
    for (int index = 0; index < cycles; index++) begin
      @(dut.count0);
      $display("cycle index=%0d time=%.9e error=%.6e held=%.6e vctrl=%.9e locked=%0d", index, $realtime,
               dut.error0, dut.hold0p - dut.hold0n, dut.vctrl_now(), locked);
    end
    $display("summary cycles=%0d failures=%0d", cycles, dut.failures);
    $finish;
  end

endmodule
