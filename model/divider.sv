// Divide-by-N of the CK0 edges, restarted by div_rst on a CK0 falling edge.
module divider
  import fit::*;
(
  input  logic       ck0,
  input  logic [4:0] divn,
  input  logic       div_rst,
  output logic       div
);

  int   count;  // rising edges since the last div rising edge
  logic held;   // internal reset
  logic level;  // div ahead of its delay

  initial begin
    count = 0;
    held = 1'b1;
    level = 1'b0;
    div = 1'b0;
  end

  // Every change of div, the reset's included, comes DIVIDER_DELAY after its cause, so an edge already
  // on its way is never overtaken.
  always @(level) div <= #(DIVIDER_DELAY) level;

  // RESET
  // div_rst asserts the internal reset at once, and its release waits for the next CK0 falling edge,
  // half a period from the rising edge near which the logic releases it. The divider then stands one
  // edge after its wrap with div high, so the rising edge before that falling edge is edge 0 of the
  // grid and the first div edge follows the release itself.
  always @(div_rst)
    if (div_rst !== 1'b0) begin
      held = 1'b1;
      level = 1'b0;
    end

  always @(negedge ck0)
    if (held && div_rst === 1'b0) begin
      held = 1'b0;
      count = 1;
      level = 1'b1;
    end

  // COUNT
  always @(posedge ck0)
    if (!held) begin
      if (count == 0) level = 1'b1;
      if (count == divn / 2) level = 1'b0;
      count = count + 1 >= divn ? 0 : count + 1;
    end

endmodule
