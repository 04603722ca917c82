// Transconductor pump: one current pulse of coded width after each sample.
module gm_pump
  import fit::*, curves::*;
(
  input  logic       hold,     // the pulse starts at the sampling instant
  input  real        holdp,
  input  real        holdn,
  input  logic [2:0] pulse,    // width code
  input  logic       pump_en,
  input  logic       ready,
  output real        current   // A out of iout
);

  logic on;
  int   pulses, ended;

  initial begin
    on = 1'b0;
    pulses = 0;
    ended = 0;
    current = 0.0;
  end

  always @(posedge hold) begin
    on = 1'b1;
    pulses++;
    ended <= #(PUMP_PULSE[$isunknown(pulse) ? PUMP_CODE : pulse]) pulses;
  end

  always @(ended)
    if (ended == pulses) on = 1'b0;

  // The charge scales with the width, so every code runs at the default code's current.
  always @(on, pump_en, ready, holdp, holdn)
    current = on && pump_en === 1'b1 && ready ? pump_charge(holdp - holdn) / PUMP_PULSE[PUMP_CODE] : 0.0;

endmodule
