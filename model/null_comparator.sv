// Clocked comparator on the stage-2 sample: high at the stable lock point, low at the null.
module null_comparator
  import fit::*;
(
  input  logic clk,
  input  real  inp,
  input  real  inn,
  output logic q
);

  initial q = 1'b0;

  always @(posedge clk) q <= inp - inn > NULL_THRESHOLD;

endmodule
