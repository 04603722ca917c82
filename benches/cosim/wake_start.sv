// Loop bench start run: pll_ctrl's wake enables edge for edge, without its power-up and standby.
module wake_start (
  input  logic [1:0] in,   // wake, clk_ref
  output logic [3:0] out   // div_rst inverted, iso inverted, pump_en, ring_en
);

  logic clk_ref, wake;
  logic [1:0] step;

  assign {wake, clk_ref} = in;

  // The edge that takes wake is the edge of the bus write clearing standby. As out of pll_ctrl,
  // div_rst and iso leave inverted, so the operating point sees them high.
  always_ff @(posedge clk_ref)
    if (wake && step != 2'd3) step <= step + 2'd1;

  assign out = {step >= 2'd3, step >= 2'd3, step >= 2'd3, step >= 2'd2};

endmodule
