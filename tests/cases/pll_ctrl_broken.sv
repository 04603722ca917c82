// Stand-in for pll_ctrl that does not compile.
module pll_ctrl (
  input  logic clk_ref
);
  assign missing_net = clk_ref
endmodule
