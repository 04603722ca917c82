// Register block on the reference-domain bus.
module regs (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       bus_write,
  input  logic [3:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  output logic       run,
  output logic       standby_request,
  output logic       band_manual,
  output logic [4:0] divn,
  output logic [4:0] band_code,
  output logic [2:0] pulse,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       lock_lost_event,
  input  logic [3:0] state,
  input  logic [4:0] band_used
);

  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_DIVN      = 4'd1;
  localparam logic [3:0] ADDR_BAND      = 4'd2;
  localparam logic [3:0] ADDR_PULSE     = 4'd3;
  localparam logic [3:0] ADDR_STATUS    = 4'd4;
  localparam logic [3:0] ADDR_BAND_USED = 4'd5;

  logic lock_lost;  // sticky, write 1 to bit 2 of STATUS to clear

  // WRITES
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      run             <= 1'b0;
      standby_request <= 1'b0;
      band_manual     <= 1'b0;
      divn            <= 5'd16;
      band_code       <= 5'd16;
      pulse           <= 3'd2;  // 9 to 13 MHz at every corner (benches/loop_margin.py)
    end else if (bus_write) begin
      case (bus_addr)
        ADDR_CTRL:  {band_manual, standby_request, run} <= bus_wdata[2:0];
        ADDR_DIVN:  divn <= bus_wdata[4:0];
        ADDR_BAND:  band_code <= bus_wdata[4:0];
        ADDR_PULSE: pulse <= bus_wdata[2:0];
        default: ;
      endcase
    end
  end

  // STICKY LOSS FLAG
  // A loss in the same cycle as the clearing write wins, so no event is dropped.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      lock_lost <= 1'b0;
    else if (lock_lost_event)
      lock_lost <= 1'b1;
    else if (bus_write && bus_addr == ADDR_STATUS && bus_wdata[2])
      lock_lost <= 1'b0;
  end

  // READS
  always_comb begin
    case (bus_addr)
      ADDR_CTRL:      bus_rdata = {5'd0, band_manual, standby_request, run};
      ADDR_DIVN:      bus_rdata = {3'd0, divn};
      ADDR_BAND:      bus_rdata = {3'd0, band_code};
      ADDR_PULSE:     bus_rdata = {5'd0, pulse};
      ADDR_STATUS:    bus_rdata = {state, 1'b0, lock_lost, cal_fail, locked};
      ADDR_BAND_USED: bus_rdata = {3'd0, band_used};
      default:        bus_rdata = 8'd0;
    endcase
  end

endmodule
