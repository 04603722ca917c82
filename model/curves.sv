// Block curves of the fit and the filter's voltage between events.
package curves;
  import fit::*;

  localparam real T_RING = 1.0 / (N * F_REF);
  localparam real FILTER_C = FILTER_C1 + FILTER_C2;
  localparam real FILTER_TAU = FILTER_R * FILTER_C1 * FILTER_C2 / FILTER_C;

  // CYCLES INTO -0.5 TO 0.5
  function automatic real wrap(input real cycles);
    return cycles - $floor(cycles + 0.5);
  endfunction

  // REFERENCE SHIFT
  // Delay of the reference that moves a sample from nominal to target on a ring of this period. A
  // delay cannot be negative (Icarus takes it as a huge one), so it is a whole period less what it gains.
  function automatic real reference_shift(input real target, input real nominal, input real period);
    return (wrap((target - nominal) / period) + 1.0) * period;
  endfunction

  // RING TUNING
  // band_used follows the measured curve, every other band the line between its two ends. The
  // steering is fully switched at the window's ends, so the ring tunes no further outside it.
  function automatic real tuning(input int band, input real v);
    int i;
    if (v < RING_V_LOW) v = RING_V_LOW;
    if (v > RING_V_HIGH) v = RING_V_HIGH;
    if (band != RING_BAND_USED)
      return RING_BAND_LOW[band] + (RING_BAND_HIGH[band] - RING_BAND_LOW[band]) * (v - RING_V_LOW) / (RING_V_HIGH - RING_V_LOW);
    for (i = 1; i < TUNING_POINTS - 1; i++)
      if (v < TUNING_V[i]) break;
    return TUNING_F[i - 1] + (TUNING_F[i] - TUNING_F[i - 1]) * (v - TUNING_V[i - 1]) / (TUNING_V[i] - TUNING_V[i - 1]);
  endfunction

  function automatic real tuning_slope(input int band, input real v);
    int i;
    if (v < RING_V_LOW || v > RING_V_HIGH) return 0.0;
    if (band != RING_BAND_USED)
      return (RING_BAND_HIGH[band] - RING_BAND_LOW[band]) / (RING_V_HIGH - RING_V_LOW);
    for (i = 1; i < TUNING_POINTS - 1; i++)
      if (v < TUNING_V[i]) break;
    return (TUNING_F[i] - TUNING_F[i - 1]) / (TUNING_V[i] - TUNING_V[i - 1]);
  endfunction

  function automatic real drift(input real temperature);
    return 1.0 + RING_TEMP_COEFFICIENT * (temperature - TEMP);
  endfunction

  // Bisection on the tuning, which the fit's check holds rising.
  function automatic real lock_voltage(input int band, input real temperature, input real target);
    real low, high, middle;
    low = RING_V_LOW - 0.5 * (RING_V_HIGH - RING_V_LOW);
    high = RING_V_HIGH + 0.5 * (RING_V_HIGH - RING_V_LOW);
    for (int step = 0; step < 60; step++) begin
      middle = 0.5 * (low + high);
      if (tuning(band, middle) * drift(temperature) < target) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // SAMPLER
  // Outside the measured span the ring's half-wave symmetry gives the value.
  function automatic real sampler_transfer(input real error);
    int i;
    real last;
    last = SAMPLER_ERROR[SAMPLER_POINTS - 1];
    if (error < SAMPLER_ERROR[0]) return -sampler_transfer(error + 0.5 * T_RING);
    if (error > last) return -sampler_transfer(error - 0.5 * T_RING);
    for (i = 1; i < SAMPLER_POINTS - 1; i++)
      if (error < SAMPLER_ERROR[i]) break;
    return SAMPLER_HELD[i - 1] + (SAMPLER_HELD[i] - SAMPLER_HELD[i - 1]) * (error - SAMPLER_ERROR[i - 1])
           / (SAMPLER_ERROR[i] - SAMPLER_ERROR[i - 1]);
  endfunction

  // PUMP
  // charge of one pulse at the default code, held at its ends beyond the measured span
  function automatic real pump_charge(input real held);
    int i;
    if (held <= PUMP_HELD[0]) return PUMP_CHARGE[0];
    if (held >= PUMP_HELD[PUMP_POINTS - 1]) return PUMP_CHARGE[PUMP_POINTS - 1];
    for (i = 1; i < PUMP_POINTS - 1; i++)
      if (held < PUMP_HELD[i]) break;
    return PUMP_CHARGE[i - 1] + (PUMP_CHARGE[i] - PUMP_CHARGE[i - 1]) * (held - PUMP_HELD[i - 1])
           / (PUMP_HELD[i] - PUMP_HELD[i - 1]);
  endfunction

  // FILTER
  // vctrl(t) = base + ramp (t - since) + decay exp(-(t - since) / FILTER_TAU)
  function automatic real filter_voltage(input real t, input real since, input real base, input real ramp, input real decay);
    return base + ramp * (t - since) + decay * $exp(-(t - since) / FILTER_TAU);
  endfunction

  function automatic real filter_slope(input real t, input real since, input real ramp, input real decay);
    return ramp - decay / FILTER_TAU * $exp(-(t - since) / FILTER_TAU);
  endfunction

endpackage
