// Stand-in for pll_ctrl with five output bits that reset leaves unknown.
module pll_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_div,
  input  logic       outside,
  input  logic       outside_wide,
  input  logic       null_q,
  input  logic       bus_write,
  input  logic [3:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  output logic [4:0] band,
  output logic [4:0] divn,
  output logic [2:0] pulse,
  output logic       ring_en, pump_en, fll_en, iso, preset, div_rst,
  output logic       locked, cal_fail
);

  logic held;  // no reset

  always_ff @(posedge clk_ref) if (bus_write) held <= bus_wdata[0];

  // three undriven band bits, locked from a flop without reset, one read bit unknown at address 5
  assign band[1:0] = 2'd0;
  assign divn      = 5'd16;
  assign pulse     = 3'd3;
  assign {ring_en, pump_en, fll_en, iso, preset, div_rst, cal_fail} = 7'b0001010;
  assign locked    = held;
  assign bus_rdata = (bus_addr == 4'd5) ? 8'bx0000000 : 8'd0;

endmodule
