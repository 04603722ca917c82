// Divide-by-N of the CK0 edges, restarted by div_rst.
module divider
  import fit::*;
(
  input  logic       ck0,
  input  logic [4:0] divn,
  input  logic       div_rst,
  output logic       div
);

  int count;

  initial begin
    count = 0;
    div = 1'b0;
  end

  // The first edge follows the first CK0 edge after the release, then one every N.
  always @(posedge ck0 or posedge div_rst)
    if (div_rst !== 1'b0) begin
      count = 0;
      div <= 1'b0;
    end else begin
      if (count == 0) div <= #(DIVIDER_DELAY) 1'b1;
      if (count == divn / 2) div <= #(DIVIDER_DELAY) 1'b0;
      count = count + 1 >= divn ? 0 : count + 1;
    end

endmodule
