# Real-number model

The model is event-driven SystemVerilog around the unchanged pll_ctrl. Every block is one module in
model/, and every number comes from a fit of that corner's transistor runs (doc/model_fit.md). It
runs in Icarus through model/run.py, which writes the fit as a package (fit.svh), compiles the
blocks, rtl/*.sv and a scenario testbench, runs vvp and parses the output strictly. A scenario costs
well under a second of CPU per 50 reference cycles, so the model carries cold start, calibration,
standby, relock and long runs, where the transistor loop costs about 9 CPU s per simulated ns.

## Blocks

| module | model | fit keys |
|---|---|---|
| ring_vco | phase integrator, f(t) = tuning(band, vctrl(t)) (1 + tc (T - T_fit)), integrated by Simpson's rule in 20 ps panels between events; ck0 to ck270 change at every quarter cycle | ring.tuning (band_used), ring.bands (every other band as a line between the window ends), ring.temp_coefficient |
| sampler | held value = sampler.transfer(error), error = phase of the stage at the sampling instant over the instantaneous frequency, wrapped into half a period either side; stage 0 feeds the pump, stage 2 the null comparator | sampler.delay, sampler.transfer |
| gm_pump | one pulse of width pulse[code] from each sampling instant, carrying pump.transfer(held) scaled by the width | pump.transfer, pump.pulse, pump.code |
| loop_filter | R in series with C1, C2 across both, solved exactly between events: vctrl(t) = base + ramp (t - t0) + decay exp(-(t - t0) / tau), tau = R C1 C2 / (C1 + C2); iso leaves only filter.leak on vctrl, preset ties it to vmid | filter.r, c1, c2, leak, vmid |
| divider | divide-by-N of ck0 rising edges; div_rst resets it at once and is released on the next ck0 falling edge, which gives the first div edge, and the grid counts N rising edges from the one before that falling edge; every change of div comes divider.delay after its cause | divider.delay |
| dz_pfd | tri-state PFD on the reference delayed by pfd.offset, an output shown only after it has led by the dead zone, outside and outside_wide from the last comparison | pfd.* |
| fll_pump | fll.current while up or dn, with fll_en | fll.current |
| null_comparator | q = held (stage 2, inverted) above null.threshold, clocked 20 ps after the stage-2 sample | null.threshold |
| bias | ready 20 ns after power-up | |

The divider restarts as the transistor divider does (doc/notes/divider-models-restart-edge.md), so a
release anywhere within half a period of a ck0 rising edge keeps that edge's grid. Its first edge
after a release is 8.8 to 20.1 ps earlier than on transistors, because the fit holds one delay.

The ring's phase is the single state of the oscillator. The sampler reads it between the ring's own
events from the frequency and its slope at the last event, so a sample costs no integration step.
The loop's sign is fixed by the measured curves: a positive held value means the sample came after
the ring's crossing, and the measured pump charge for it is negative, which lowers vctrl. model/run.py
refuses a fit whose tuning or sampler curve does not rise, or whose pump curve does not fall, through
the lock point.

## Assertions

| name | holds |
|---|---|
| vctrl_window | vctrl within the ring's control window at every sample while locked |
| lock_at_null | the stage-0 error within a quarter period of the lock point while locked |
| standby_pumps | with the ring stopped, no pump current and iso set |
| standby_codes | band, divn and pulse code unchanged from one reference edge to the next in standby |
| ring_before_bias | ring_en never rises before the bias is up |

A failed assertion prints an `assertion` line and counts in the run's summary. pll_model also
counts reference cycles and ends a run at cycle_limit (a plusarg, 100000 by default) with a `limit`
line, which model/run.py turns into an error.

## Output

Every line a scenario prints is `TAG key=value ...`, with TAG one of setting, cycle, assertion,
summary and limit, and the run must end in one summary line whose failures equal the assertion
lines, then $finish. Any other line, a value that is not a finite number, a missing summary or a
run that ends early is an error, never a partial result.

## Scenarios

| testbench | what it runs |
|---|---|
| model/tb/step_tb.sv | warm start into standby at band_used, filter at the lock voltage, wake with the first pumped sample `step` after the locking crossing, one cycle line per sample (the loop bench's transistor run, in the model) |

The step scenario on each corner's committed fit (model/fits/, run with model/run.py on this
commit) moves from 20 ps toward the sampler's null (11.9, 18.0 and 6.9 ps at tt, ss and ff) with an
undershoot and the slow tail of the filter's zero (R C1 = 87 ns, 22 reference cycles). At cycle 47
it stands at 11.0, 16.7 and 6.1 ps, and lock is declared at cycle 38 at every corner. The first correction of the
hand-written test fit (tests/cases/fit_tt.json) is -2.723 ps, where the filter's and ring's numbers
give -2.724 ps (tests/test_model_run.py).
