// Gray-coded count of divided clock cycles.
module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk_div,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [1:0]       reset_sync;
  logic             count_rst_n;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  // RESET RELEASE IN THE DIVIDED DOMAIN
  // rst_n is released on a reference edge, which has no fixed phase to clk_div.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign count_rst_n = reset_sync[1];

  // COUNT
  assign count_next = count + 1'b1;

  // gray is a register of its own, so a reference-domain sample sees at most one bit in flight.
  always_ff @(posedge clk_div or negedge count_rst_n) begin
    if (!count_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
