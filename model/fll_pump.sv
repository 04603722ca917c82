// Frequency helper pump: fll.current while up or dn.
module fll_pump
  import fit::*;
(
  input  logic up,
  input  logic dn,
  input  logic fll_en,
  input  logic ready,
  output real  current   // A out of iout
);

  initial current = 0.0;

  always @(up, dn, fll_en, ready)
    current = fll_en === 1'b1 && ready ? FLL_CURRENT * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0;

endmodule
