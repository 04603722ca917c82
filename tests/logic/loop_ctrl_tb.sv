// Loop bench wrapper test: warm start on the tick burst, wake on one more tick before reference edge 0.
`timescale 1ps / 1fs
module loop_ctrl_tb;

  logic        clk_ref = 1'b0, warm_tick = 1'b0, rst_n = 1'b1, wake = 1'b0;
  logic [20:0] in;
  logic [20:0] out;
  int          edge_count = -1;
  int          wake_at = 380;
  int          wake_tick = 420;
  int          ticks = 16;
  int          band_at = -1;
  logic [4:0]  band_code = 5'd9;

  assign in = {3'd2, 5'd16, band_code, warm_tick, wake, rst_n, 1'b0, 1'b0, 1'b0, 1'b0, clk_ref};

  loop_ctrl dut (.in, .out);

  // STIMULUS
  initial begin
    void'($value$plusargs("wake_at=%d", wake_at));
    void'($value$plusargs("ticks=%d", ticks));
    void'($value$plusargs("band_at=%d", band_at));
    void'($value$plusargs("wake_tick=%d", wake_tick));
    #10 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    #20;
    repeat (ticks) begin
      warm_tick = 1'b1;
      #10 warm_tick = 1'b0;
      #10;
    end
  end

  initial begin
    #(wake_at) wake = 1'b1;
  end

  initial begin
    #(wake_tick) warm_tick = 1'b1;
    #10 warm_tick = 1'b0;
  end

  // the bench's code changed after the writes, so the outputs show a difference
  initial begin
    #1000;
    if (band_at >= 0) band_code = 5'(band_at);
  end

  initial begin
    #500;
    forever begin
      clk_ref = 1'b1;
      #2000 clk_ref = 1'b0;
      #2000;
    end
  end

  always @(posedge clk_ref) edge_count++;

  // REPORT
  // Every line: signal, new value, reference edge before it, state of pll_ctrl
  always @(dut.band)  $display("band %0d %0d %0d", dut.band, edge_count, dut.controller.state);
  always @(out[12:0]) $display("codes %0d %0d %0d", out[12:0], edge_count, dut.controller.state);
  always @(out[13])   $display("ring_en %0d %0d %0d", out[13], edge_count, dut.controller.state);
  always @(out[14])   $display("pump_en %0d %0d %0d", out[14], edge_count, dut.controller.state);
  always @(out[16])   $display("iso %0d %0d %0d", !out[16], edge_count, dut.controller.state);
  always @(out[18])   $display("div_rst %0d %0d %0d", !out[18], edge_count, dut.controller.state);
  always @(negedge clk_ref) $display("state %0d %0d %0d", dut.controller.state, edge_count, dut.controller.state);

  initial #50 $display("codes %0d %0d %0d", out[12:0], edge_count, dut.controller.state);
  initial #20000 $finish;

endmodule
