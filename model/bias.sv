// Bias start-up: ready a fixed time after power-up.
module bias #(
  parameter real START = 20e-9  // s, inside the sequencer's 8 bias cycles
) (
  output logic ready
);

  initial begin
    ready = 1'b0;
    #(START) ready = 1'b1;
  end

endmodule
