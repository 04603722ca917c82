// Loop filter: R in series with C1 and C2 across both, with the iso and preset switches.
module loop_filter
  import fit::*, curves::*;
(
  input  real  pump,     // A into vctrl, both pumps
  input  real  helper,
  input  logic iso,      // pumps disconnected, only the leak reaches vctrl
  input  logic preset,   // vctrl tied to vmid
  output real  vctrl,    // V at since
  output real  since,    // vctrl(t) = base + ramp (t - since) + decay exp(-(t - since) / FILTER_TAU)
  output real  base,
  output real  ramp,
  output real  decay
);

  real charge;  // C1 top times C1 plus vctrl times C2
  real across;  // vctrl minus C1 top, the voltage on R
  real drive;   // current into vctrl since the last event
  logic tied;   // preset in force since the last event

  // STATE AT t
  // Constant drive: the charge ramps and the voltage on R relaxes to drive R C1 / (C1 + C2).
  task automatic settle(input real t);
    real elapsed, final_across, top;
    elapsed = t - since;
    if (tied) begin
      top = (charge - FILTER_C2 * across) / FILTER_C;
      top = FILTER_VMID + (top - FILTER_VMID) * $exp(-elapsed / (FILTER_R * FILTER_C1));
      vctrl = FILTER_VMID;
      across = vctrl - top;
      charge = FILTER_C1 * top + FILTER_C2 * vctrl;
    end else begin
      final_across = drive * FILTER_R * FILTER_C1 / FILTER_C;
      charge += drive * elapsed;
      across = final_across + (across - final_across) * $exp(-elapsed / FILTER_TAU);
      vctrl = (charge + FILTER_C1 * across) / FILTER_C;
    end
    since = t;
  endtask

  task automatic publish;
    real final_across;
    if (tied) begin
      base = FILTER_VMID;
      ramp = 0.0;
      decay = 0.0;
    end else begin
      final_across = drive * FILTER_R * FILTER_C1 / FILTER_C;
      base = (charge + FILTER_C1 * final_across) / FILTER_C;
      ramp = drive / FILTER_C;
      decay = FILTER_C1 * (across - final_across) / FILTER_C;
    end
  endtask

  // Both capacitors at v, as an initial condition on the held filter.
  task automatic start(input real v);
    settle($realtime);
    charge = FILTER_C * v;
    across = 0.0;
    vctrl = v;
    publish;
  endtask

  initial begin
    since = 0.0;
    drive = 0.0;
    tied = 1'b0;
    charge = FILTER_C * FILTER_VMID;
    across = 0.0;
    vctrl = FILTER_VMID;
    publish;
  end

  always @(pump, helper, iso, preset) begin
    settle($realtime);
    tied = preset === 1'b1;
    drive = iso === 1'b0 ? pump + helper : FILTER_LEAK;
    publish;
  end

endmodule
