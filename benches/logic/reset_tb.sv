// Reset test of pll_ctrl: output bits left unknown by reset.
`timescale 1ps / 1ps

module reset_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk_div = 1'b0;
  logic       outside = 1'b0;
  logic       outside_wide = 1'b0;
  logic       null_q = 1'b0;
  logic       bus_write = 1'b0;
  logic [3:0] bus_addr = 4'd0;
  logic [7:0] bus_wdata = 8'd0;
  logic [7:0] bus_rdata;
  logic [4:0] band;
  logic [4:0] divn;
  logic [2:0] pulse;
  logic       ring_en, pump_en, fll_en, iso, preset, div_rst, locked, cal_fail;

  pll_ctrl dut (.*);

  always #2000 clk_ref = ~clk_ref;

  // Every output bit is marked once it has been seen at X or Z at any check.
  logic [20:0] unknown = '0;
  logic [7:0]  unknown_read = '0;

  task automatic check;
    logic [20:0] outputs;
    outputs = {band, divn, pulse, ring_en, pump_en, fll_en, iso, preset, div_rst, locked, cal_fail};
    for (int i = 0; i < 21; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // bus_rdata is checked at every address
  task automatic check_reads;
    for (int address = 0; address < 16; address++) begin
      bus_addr = 4'(address);
      #1;
      for (int i = 0; i < 8; i++)
        if (bus_rdata[i] !== 1'b0 && bus_rdata[i] !== 1'b1) unknown_read[i] = 1'b1;
    end
    bus_addr = 4'd0;
  endtask

  function automatic string bit_name(input int index);
    if (index >= 16) return $sformatf("band[%0d]", index - 16);
    if (index >= 11) return $sformatf("divn[%0d]", index - 11);
    if (index >= 8)  return $sformatf("pulse[%0d]", index - 8);
    case (index)
      7:       return "ring_en";
      6:       return "pump_en";
      5:       return "fll_en";
      4:       return "iso";
      3:       return "preset";
      2:       return "div_rst";
      1:       return "locked";
      default: return "cal_fail";
    endcase
  endfunction

  initial begin
    // a real falling edge of rst_n, with every input already defined
    #1000 rst_n = 1'b0;
    repeat (8) @(posedge clk_ref);
    @(negedge clk_ref);
    check();
    check_reads();
    rst_n = 1'b1;

    repeat (1) @(negedge clk_ref);
    check();
    check_reads();
    repeat (1) @(negedge clk_ref);
    check();
    repeat (16) @(negedge clk_ref);
    check();
    check_reads();

    for (int i = 0; i < 21; i++)
      if (unknown[i]) $display("unknown output bit %s", bit_name(i));
    for (int i = 0; i < 8; i++)
      if (unknown_read[i]) $display("unknown output bit bus_rdata[%0d]", i);
    $display("unknown_bits %0d", $countones(unknown) + $countones(unknown_read));
    $finish;
  end

endmodule
