// Directed sequences of pll_ctrl, logged for tests/test_logic_sequence.py.
`timescale 1ps / 1fs

module sequence_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_div = 1'b0;
  logic       outside = 1'b0;
  logic       outside_wide = 1'b0;
  logic       null_q = 1'b1;
  logic       bus_write = 1'b0;
  logic [3:0] bus_addr = 4'd0;
  logic [7:0] bus_wdata = 8'd0;
  logic [7:0] bus_rdata;
  logic [4:0] band;
  logic [4:0] divn;
  logic [2:0] pulse;
  logic       ring_en, pump_en, fll_en, iso, preset, div_rst, locked, cal_fail;

  pll_ctrl dut (.*);

  // REFERENCE AND CYCLE COUNT
  // cycle is the number of reference rising edges so far.
  int cycle = 0;
  always #2000 clk_ref = ~clk_ref;
  always @(posedge clk_ref) cycle = cycle + 1;

  // RING MODEL
  // The ring runs at f0 + step * band (GHz) while enabled, and clk_div is that over divn.
  real f0_ghz = 2.5;
  real step_ghz = 0.129;
  real half_ps;

  always begin
    if (ring_en && !div_rst && divn != 5'd0) begin
      half_ps = 500.0 * divn / (f0_ghz + step_ghz * band);
      #(half_ps) clk_div = ~clk_div;
    end else begin
      clk_div = 1'b0;
      @(posedge clk_ref);
    end
  end

  // LOG
  // Outputs are read mid-cycle, so a change is logged against the edge that made it.
  logic [20:0] outputs;
  logic [20:0] last_outputs = 'x;
  assign outputs = {band, divn, pulse, ring_en, pump_en, fll_en, iso, preset, div_rst, locked, cal_fail};

  always @(negedge clk_ref) begin
    if (outputs[20:16] !== last_outputs[20:16]) $display("change band %0d %0d", band, cycle);
    if (outputs[15:11] !== last_outputs[15:11]) $display("change divn %0d %0d", divn, cycle);
    if (outputs[10:8] !== last_outputs[10:8]) $display("change pulse %0d %0d", pulse, cycle);
    if (outputs[7] !== last_outputs[7]) $display("change ring_en %0d %0d", ring_en, cycle);
    if (outputs[6] !== last_outputs[6]) $display("change pump_en %0d %0d", pump_en, cycle);
    if (outputs[5] !== last_outputs[5]) $display("change fll_en %0d %0d", fll_en, cycle);
    if (outputs[4] !== last_outputs[4]) $display("change iso %0d %0d", iso, cycle);
    if (outputs[3] !== last_outputs[3]) $display("change preset %0d %0d", preset, cycle);
    if (outputs[2] !== last_outputs[2]) $display("change div_rst %0d %0d", div_rst, cycle);
    if (outputs[1] !== last_outputs[1]) $display("change locked %0d %0d", locked, cycle);
    if (outputs[0] !== last_outputs[0]) $display("change cal_fail %0d %0d", cal_fail, cycle);
    last_outputs = outputs;
  end

  // BUS
  // The write is driven mid-cycle and taken by the next rising edge, whose number is logged.
  task automatic write(input logic [3:0] addr, input logic [7:0] data, input string name);
    @(negedge clk_ref);
    bus_write = 1'b1;
    bus_addr  = addr;
    bus_wdata = data;
    $display("write %s %0d", name, cycle + 1);
    @(negedge clk_ref);
    bus_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] addr, input string name);
    @(negedge clk_ref);
    bus_addr = addr;
    #1;
    $display("read %s %0d %0d", name, bus_rdata, cycle);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  // Drives outside_wide high for one cycle, as dz_pfd does for a wide error.
  task automatic wide_pulse;
    @(negedge clk_ref);
    outside_wide = 1'b1;
    @(negedge clk_ref);
    outside_wide = 1'b0;
  endtask

  // SCENARIOS
  // Warm start with a manual band, wake and lock, then standby from lock and a second wake.
  task automatic wake;
    write(4'd2, 8'd21, "band");
    write(4'd0, 8'b111, "warm_start");
    wait_cycles(20);
    read(4'd4, "status_asleep");
    write(4'd0, 8'b101, "wake");
    wait_cycles(60);
    read(4'd4, "status_locked");
    write(4'd0, 8'b111, "standby");
    wait_cycles(3);

    // dz_pfd holding UP with the divider stopped must not count as a loss
    outside      = 1'b1;
    outside_wide = 1'b1;
    wait_cycles(30);
    outside      = 1'b0;
    outside_wide = 1'b0;
    read(4'd4, "status_asleep_again");
    write(4'd0, 8'b101, "wake_again");
    wait_cycles(60);
    read(4'd4, "status_relocked");
  endtask

  // Band search at the ratio given by +divn, then acquisition.
  task automatic search;
    int ratio;
    if (!$value$plusargs("divn=%d", ratio)) ratio = 16;
    write(4'd1, 8'(ratio), "divn");
    write(4'd0, 8'b001, "run");
    wait_cycles(2200);
    read(4'd4, "status_end");
    read(4'd5, "band_used");
  endtask

  // Manual band: outside quiet for 63 cycles, one more hit, then quiet.
  task automatic acquire;
    outside = 1'b1;
    write(4'd0, 8'b101, "run");
    wait_cycles(40);
    @(negedge clk_ref);
    outside = 1'b0;
    $display("outside_low %0d", cycle);
    wait_cycles(63);
    @(negedge clk_ref);
    outside = 1'b1;
    $display("outside_high %0d", cycle);
    @(negedge clk_ref);
    outside = 1'b0;
    $display("outside_low %0d", cycle);
    wait_cycles(100);
  endtask

  // Manual band: outside quiet for 100 cycles with every sample at the null, then off it.
  task automatic acquire_null;
    outside = 1'b1;
    null_q = 1'b0;
    write(4'd0, 8'b101, "run");
    wait_cycles(40);
    @(negedge clk_ref);
    outside = 1'b0;
    $display("outside_low %0d", cycle);
    wait_cycles(100);
    @(negedge clk_ref);
    null_q = 1'b1;
    $display("null_high %0d", cycle);
    wait_cycles(100);
  endtask

  // An acquisition that never settles.
  task automatic acquire_limit;
    outside = 1'b1;
    write(4'd0, 8'b001, "run");
    wait_cycles(6400);
  endtask

  // Lock, three wide hits in 16 cycles, four, relock, then four again.
  task automatic loss;
    write(4'd0, 8'b001, "run");
    wait_cycles(1900);
    read(4'd4, "status_locked");
    repeat (3) begin
      wide_pulse();
      wait_cycles(3);
    end
    wait_cycles(40);
    read(4'd4, "status_after_three");
    $display("hits_start %0d", cycle + 1);
    repeat (4) begin
      wide_pulse();
      wait_cycles(3);
    end
    wait_cycles(120);
    read(4'd4, "status_after_four");
    write(4'd4, 8'b100, "clear_sticky");
    read(4'd4, "status_cleared");
    repeat (4) begin
      wide_pulse();
      wait_cycles(3);
    end
    wait_cycles(40);
  endtask

  // Drives null_q low for one cycle, as a sample on the wrong side of the detector does.
  task automatic null_pulse;
    @(negedge clk_ref);
    null_q = 1'b0;
    @(negedge clk_ref);
    null_q = 1'b1;
  endtask

  // Lock from a wake, then three and four samples at the null in 16 cycles.
  task automatic null_loss;
    write(4'd2, 8'd21, "band");
    write(4'd0, 8'b111, "warm_start");
    wait_cycles(20);
    write(4'd0, 8'b101, "wake");
    wait_cycles(60);
    read(4'd4, "status_locked");
    repeat (3) begin
      null_pulse();
      wait_cycles(3);
    end
    wait_cycles(40);
    read(4'd4, "status_after_three");
    $display("nulls_start %0d", cycle + 1);
    repeat (4) begin
      null_pulse();
      wait_cycles(3);
    end
    wait_cycles(40);
    read(4'd4, "status_after_four");
  endtask

  // Wake at the detector's null: outside_wide low but null_q low as well.
  task automatic wake_at_null;
    write(4'd0, 8'b111, "warm_start");
    wait_cycles(20);
    null_q = 1'b0;
    write(4'd0, 8'b101, "wake");
    wait_cycles(700);
  endtask

  string scenario;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) begin
      $display("error no scenario");
      $finish;
    end
    void'($value$plusargs("f0=%f", f0_ghz));
    void'($value$plusargs("step=%f", step_ghz));

    // a real falling edge, so the divided-domain flops see the reset without a clk_div edge
    #1000 rst_n = 1'b0;
    wait_cycles(4);
    @(negedge clk_ref);
    rst_n = 1'b1;
    $display("release %0d", cycle);
    wait_cycles(2);

    if (scenario == "wake")               wake();
    else if (scenario == "search")        search();
    else if (scenario == "acquire")       acquire();
    else if (scenario == "acquire_limit") acquire_limit();
    else if (scenario == "acquire_null")  acquire_null();
    else if (scenario == "loss")          loss();
    else if (scenario == "null")          wake_at_null();
    else if (scenario == "null_loss")     null_loss();
    else                                  $display("error unknown scenario %s", scenario);

    $display("end %0d", cycle);
    $finish;
  end

endmodule
