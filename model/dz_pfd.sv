// Tri-state PFD with a dead zone and two window flags.
module dz_pfd
  import fit::*;
(
  input  logic ref_clk,
  input  logic div,
  input  logic rst,           // with div_rst
  output logic up,
  output logic dn,
  output logic outside,       // last comparison beyond pfd.window
  output logic outside_wide   // last comparison beyond pfd.window_wide
);

  logic ref_copy;  // reference behind the copy of the buffer and divider delay
  logic ref_seen, div_seen;
  real  ref_time, div_time;
  int   comparisons, up_due, dn_due;

  initial begin
    ref_copy = 1'b0;
    {up, dn, outside, outside_wide, ref_seen, div_seen} = '0;
    comparisons = 0;
    up_due = -1;
    dn_due = -1;
  end

  always @(ref_clk) ref_copy <= #(PFD_OFFSET) ref_clk;

  task automatic compare;
    real late;
    late = div_time - ref_time;
    outside = late > PFD_WINDOW || late < -PFD_WINDOW;
    outside_wide = late > PFD_WINDOW_WIDE || late < -PFD_WINDOW_WIDE;
    {up, dn, ref_seen, div_seen} = '0;
    comparisons++;
  endtask

  // TRI-STATE CORE
  // The output that leads only shows once it has led by the dead zone.
  always @(posedge ref_copy)
    if (rst === 1'b0 && !ref_seen) begin
      ref_seen = 1'b1;
      ref_time = $realtime;
      if (div_seen) compare;
      else up_due <= #(PFD_DEAD_ZONE) comparisons;
    end

  always @(posedge div)
    if (rst === 1'b0 && !div_seen) begin
      div_seen = 1'b1;
      div_time = $realtime;
      if (ref_seen) compare;
      else dn_due <= #(PFD_DEAD_ZONE) comparisons;
    end

  always @(up_due)
    if (up_due == comparisons && ref_seen && !div_seen) up = 1'b1;

  always @(dn_due)
    if (dn_due == comparisons && div_seen && !ref_seen) dn = 1'b1;

  always @(rst)
    if (rst !== 1'b0) begin
      {up, dn, outside, outside_wide, ref_seen, div_seen} = '0;
      comparisons++;
    end

endmodule
