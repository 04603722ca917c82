# Ring and buffers sized for matching

The ring and clock buffers sized for matching replace the first ring and buffer. The first design
gave 23.56 deg of spacing error and 41.32% of duty at ss, because its buffers' first stage sat below
the squaring inverters' threshold and every device behind the input pairs counted against the
budget (doc/notes/quadrature-mismatch.md).

## Design

- The ring stages and tails are fifteen times the first cut, the mirrors from the bias to the tails
  are long (doc/notes/long-devices.md says how many gates each stands for), and the ring has a beta
  multiplier of its own (doc/notes/ring-matching.md).
- The tail gate diode runs at four times the band current (Ncopy_p 2560 fins, Ntail_bias 640 fins),
  so the start kick on the 5 pF tail gate line decays in about 0.8 ns instead of 3 ns, and 4 pF on
  band_sum keeps the bias noise filter. The ring no longer drifts after a forced start
  (doc/notes/ring-start-drift.md).
- Each clock buffer couples the ring through 18 fF into a self-biased linear first stage, then a
  differential stage, a squaring latch and the driver. Its stages are 1.5 times the first coupled
  buffer's, and the dummies on stages 1 and 3 carry the same first two stages.
- The feedback resistor is 200 kohm, so the coupling's time constant is about 1.5 ns. The couplings
  charge to the ring's forced state in standby and recover by themselves within two reference
  cycles of wake, so nothing is switched on the ring (doc/notes/d2c-wake-coupling.md).
- The ring's start state is held on ph2n, which lands the first pumped sample within 32 ps of the
  lock point at every corner and temperature (doc/notes/relock-wake-run.md).

## What held it back, and the repairs

An earlier version was held off the main line for three faults.

| fault | repair | run that shows it gone |
|---|---|---|
| the resized ring drifted about 1.3% after a start, with a time constant near 3 ns | tail gate diode at four times the band current | d2c_buffer bench wake case: 4.00578, 4.00145 and 4.00138 GHz over the first three reference cycles after wake at ss |
| couplings with a 250 ns time constant held the forced state, and CK0 was silent for 3.5 reference cycles after wake | feedback resistor of 200 kohm, about 1.5 ns | the same run: CK0's first edge 0.018 ns after release, spacing and duty settled within 0.3 deg and 0.3% by 10.2 ns at ss |
| settle switches across the feedback resistors ran the ring 4% fast at tt and 17 to 18% at ss while closed | no switch at all | the same run: the first reference cycle 0.11% above the settled frequency at ss, the second within 0.002% |

The figures are from the schematic, `signoff sim signoff/boxelder.toml d2c_buffer --corner ss` on
f009efd.

## Mismatch

The mismatch bench retunes every sample to 4.0 GHz and confirms it within 20 MHz. All 20 samples
are measured at every corner (`BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml mismatch
--corner C`, schematic, 5f25f0b at tt and cfabeeb at ss and ff):

| figure | tt | ss | ff |
|---|---|---|---|
| quad_err_deg (limit 3 at ss) | 1.919 | 2.219 | 1.648 |
| duty_min_pct (limit 47.5) | 49.451 | 49.370 | 49.432 |
| duty_max_pct (limit 52.5) | 50.408 | 50.433 | 50.389 |
| spacing sigma at the clocks (deg) | 0.605 | 0.695 | 0.589 |

At ff eight samples found no operating point while every buffer's squaring latch sat at its unstable
balance. The bench now holds each latch resolved for the operating point and releases it when the
transient starts (doc/notes/mismatch-start-transient.md).

## Cost

Eight buffers draw 5.6 mW at tt (750.7 uW a buffer and 648.0 uW a dummy), over the plan's 4 mW, and
the ring draws 5.13 mW at the tt preset. The loop's power row allows 20 mW.

## Closed loop

The loop bench meets every row at every corner on the redesign (signoff sim, schematic, 7cc1555 at
tt and ff and cc10047 at ss). The wrapper around pll_ctrl holds the written codes from the
operating point on, since a band written after it kicked the ring's bias and ran the ring 0.13%
fast in the first pumped cycle (doc/notes/loop-bench-wake-codes.md).

| figure | tt | ss | ff |
|---|---|---|---|
| lock_err_ps (limit 5) | 1.820 | 3.342 | 0.823 |
| spur_dbc, edge_spur_dbc (limit -35) | -59.92, -56.13 | -74.21, -61.36 | -56.33, -55.28 |
| power_mw (limit 20 at tt) | 11.270 | 8.082 | 15.931 |
| step_mismatch_pct (limit 20) | 2.48 | 2.62 | 4.18 |

The model bench on 5f4abc4 gives 12.848, 9.900 and 10.374 MHz at reset code 2 (tt, ss, ff), inside
9 to 13 MHz at every corner, with the pulse capacitors at 0.767 (doc/notes/reset-code-bandwidth.md).
