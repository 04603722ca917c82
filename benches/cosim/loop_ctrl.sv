// Loop bench wrapper: pll_ctrl with a register writer, on one input and one output vector for d_cosim.
module loop_ctrl (
  input  logic [20:0] in,
  output logic [20:0] out
);

  // INPUTS
  logic       clk_ref, clk_div, outside, outside_wide, null_q, rst_n, wake, warm_tick;
  logic [4:0] band_code, divn_code;
  logic [2:0] pulse_code;

  assign {pulse_code, divn_code, band_code, warm_tick, wake, rst_n, null_q, outside_wide, outside, clk_div, clk_ref} = in;

  // WARM-START CLOCK
  // The bench sends a burst of warm_tick edges before the first reference edge, and the register
  // writes, the bias wait and the entry into standby run on them. The analog side sits at its
  // operating point with the ring stopped meanwhile, and a reference cycle of the loop deck costs
  // about 35 CPU s, so the warm start takes a fraction of a ns in place of 60 ns.
  logic clk;

  assign clk = clk_ref | warm_tick;

  // CONTROLLER
  logic       bus_write;
  logic [3:0] bus_addr;
  logic [7:0] bus_wdata;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] bus_rdata;  // the wrapper reads no register
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0] band, divn;
  logic [2:0] pulse;
  logic       ring_en, pump_en, fll_en, iso, preset, div_rst, locked, cal_fail;

  pll_ctrl controller (.clk_ref(clk), .*);

  // REGISTER WRITES
  // The band goes first, so the ring's tail DAC settles for the longest time before the wake. Then
  // run with band_manual and standby, N and the pulse code during the bias wait. pll_ctrl is asleep
  // 11 clocks after the run write, and wake is honoured only from WAIT on, so an early wake can
  // never clear standby before it was entered.
  localparam logic [7:0] RUN_STANDBY = 8'b0000_0111;
  localparam logic [7:0] RUN = 8'b0000_0101;
  localparam logic [3:0] WAIT = 4'd13;

  logic [3:0] step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) step <= '0;
    else if (step < WAIT || (step == WAIT && wake)) step <= step + 4'd1;

  always_comb begin
    bus_write = 1'b1;
    bus_addr = 4'd0;
    bus_wdata = 8'd0;
    case (step)
      4'd0:    begin bus_addr = 4'd2; bus_wdata = {3'd0, band_code}; end
      4'd1:    bus_wdata = RUN_STANDBY;
      4'd2:    begin bus_addr = 4'd1; bus_wdata = {3'd0, divn_code}; end
      4'd3:    begin bus_addr = 4'd3; bus_wdata = {5'd0, pulse_code}; end
      WAIT:    begin bus_write = wake; bus_wdata = RUN; end
      default: bus_write = 1'b0;
    endcase
  end

  // OUTPUTS
  // d_cosim gives every output zero until the first clock edge applies the reset, and the operating
  // point is solved on those levels. div_rst and iso leave inverted, so that state is the reset state.
  // The codes leave as their difference from the codes the bench writes, and until the writes are
  // done the written codes stand in for the registers. The operating point then sees the preset codes,
  // as in a chip programmed long before its wake. Solved at the reset band, the band write kicked
  // ib_ring by 23 mV and left band_sum settling for tens of ns (the ring 0.13% fast two cycles after
  // the wake at ss).
  logic        written;
  logic [12:0] shown;

  assign written = step > 4'd3;
  assign shown = written ? {pulse, divn, band} : {pulse_code, divn_code, band_code};
  assign out = {cal_fail, locked, ~div_rst, preset, ~iso, fll_en, pump_en, ring_en,
                shown ^ {pulse_code, divn_code, band_code}};

endmodule
