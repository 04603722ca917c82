# Buffer couplings at wake

Every d2c_buffer and d2c_dummy couples the ring through 18 fF into a first stage biased at its own
trip point by a 200 kohm feedback resistor. While ring_en is low the ring holds its forced state, so
after a long standby every coupling is charged to that state and not to the running ring's mean. We
let the couplings recover on their own after the release. Their time constant is short enough that
no switch is needed on the ring.

All figures below come from the schematic, through `signoff sim signoff/boxelder.toml d2c_buffer
--corner C --out DIR` on commit f009efd at tt, ss and ff, and at ss with `--at wire=2`. The arithmetic
uses the figures that the same runs print.

## Time constant

The bare product is 200 kohm x 18 fF = 3.6 ns at tt. The first stage has a gain A across the
resistor, so the coupling node sees R/(1 + A), and the node holds the gate capacitance as well as the
coupling. The bench reads the high-pass from the CK0 buffer's input to its coupling node in an AC
analysis at the balanced operating point (coupling_corner_mhz, first_stage_gain):

| corner | R, Cc | corner (MHz) | small-signal tau (ns) | A | node capacitance, tau (1 + A)/R (fF) |
|---|---|---|---|---|---|
| tt | 200 kohm, 18 fF | 224.8 | 0.708 | 5.24 | 22.1 |
| ss | 240 kohm, 21.6 fF | 154.0 | 1.034 | 4.85 | 25.2 |
| ff | 160 kohm, 14.4 fF | 331.7 | 0.480 | 5.33 | 19.0 |

With the ring running the first stage clips for part of every cycle, so its mean gain is lower and
the recovery is slower than the small-signal value. The wake errors fall by 4.64/0.304 over the 4 ns
from the second to the third reference cycle at tt, which is 4 ns / ln(15.3) = 1.47 ns, and by
6.90/0.795 at ss, which is 1.85 ns. At tt that is a mean gain of 200 kohm x 22.1 fF / 1.47 ns - 1 =
2.0. This is the "about 1.5 ns" of the design.

## Running ring

Three effects of the short time constant are common to every clock, so neither duty nor spacing
moves. We work them at tt, with the ring at 4.0 GHz (half period 125 ps) and a differential
amplitude of 0.286 V. The coupling keeps 18/22.1 = 0.815 of it, so each coupling node swings
0.143 V x 0.815 = 0.117 V and crosses at 0.117 V x 2 pi x 4.0 GHz = 2.93 mV/ps.

- Droop. The clipped first stage holds about vdd/2 = 0.35 V across the resistor for a half cycle.
  That moves the node by 0.35 V x 125 ps / (200 kohm x 22.1 fF) = 9.9 mV, a tilt
  (8.5% of the amplitude) that reverses every half cycle in every buffer alike.
- Phase lead. The tilt puts the node 9.9/2 = 4.95 mV ahead at each crossing, which is
  4.95 / 2.93 = 1.69 ps early on both edges, or 2.4 deg. The small-signal view gives
  atan(1 / (2 pi x 4.0 GHz x 0.708 ns)) = 3.2 deg (2.2 ps). Both are the same for every buffer.
- Noise. kT/C on the node is at most sqrt(4.12e-21 J / 22.1 fF) = 0.432 mV rms a side, since the
  feedback lowers the resistor's share by 1 + A. The two sides give 0.611 mV rms across a differential
  slope of 5.86 mV/ps, which is 0.104 ps rms an edge (0.15 deg). Its band ends near the corner, so it
  is a slow wander below a few hundred MHz. The total does not depend on R and was the same with 20 Mohm.

At ss the same steps give 6.9 mV, 1.32 ps (1.9 deg) and 0.127 ps, and at ff 15.1 mV, 2.59 ps
(3.7 deg) and 0.100 ps. A difference between two buffers' droop moves their spacing, but R and Cc
are the same in every buffer and the clipped swing is set by the rails. The mismatch bench draws
the device offsets that remain.

## Wake

In standby the coupling charges to the forced level, which is about one amplitude away from the
running mean. An offset d on an amplitude a moves an edge by d/a radians, so the spacing is within
0.3 deg once d/a has fallen to 0.3 x pi/180 = 5.24e-3, after ln(1/5.24e-3) = 5.25 time constants.
At 1.47 ns that is 7.7 ns, and the bench gives 8.48 ns at tt. With 20 Mohm the same arithmetic gives
about 100 times as long, 5.25 x 147 ns = 772 ns or 193 reference cycles.

The bench holds ring_en low through its operating point, and the driver of ring_en releases it at
0.1 ns. Times count from ring_en crossing vdd/2 (0.17 to 0.20 ns), and the run ends at 16.3 ns.
The frequency is the mean of 12 ring periods after the first crossing in each reference cycle.
settle_ns is the time after the release from which every clock's duty stays within 0.3% and every
spacing within 0.3 deg of its mean over the last four cycles. The errors are the worst in each
reference cycle against the same means.

| figure | tt | ss | ff | ss, wire = 2 |
|---|---|---|---|---|
| CK0's first edge after the release (ns) | 0.018 | 0.018 | 0.021 | 0.021 |
| frequency, reference cycles 1 to 4 (GHz) | 4.00345, 4.00179, 4.00173, 4.00173 | 4.00578, 4.00145, 4.00138, 4.00136 | 4.00702, 4.00180, 4.00180, 4.00181 | 3.96021, 3.95606, 3.95600, 3.95598 |
| settle_ns | 8.48 | 10.21 | 5.97 | 10.08 |
| duty error, cycles 2, 3, 4 (%) | 0.768, 0.056, 0.010 | 1.419, 0.202, 0.025 | 0.192, 0.012, 0.012 | 1.570, 0.223, 0.024 |
| spacing error, cycles 2, 3, 4 (deg) | 4.64, 0.304, 0.061 | 6.90, 0.795, 0.096 | 1.25, 0.079, 0.092 | 7.74, 0.879, 0.085 |

The clocks have edges from the release and hold their settled duty and spacing from the second
reference cycle at ff and from the third at tt and ss. The ring's frequency is 0.04 to 0.13% fast in
the first reference cycle and within 0.003% of settled from the second. Relock is allowed 40
reference cycles.

At ff the third and fourth reference cycles read 0.08 and 0.09 deg, the scatter of the 1 ps step
rather than a decay. The bench runs at 1 ps because at 2 ps the edges alias with the time grid. The
same deck with its step set to 2 ps (commit f009efd, ff) gave 0.36 and 0.38 deg in those cycles and
a settle_ns of 13.2 ns, for 106 CPU s instead of 194.

## Common mode

At ss the bench moves the CK0 buffer's input 50 mV down and up with series sources and judges the
same two cycles from 1 ns. The coupling blocks the shift, so the duty stays at the nominal value.

| case | duty of CK0 from 1 ns (%) |
|---|---|
| nominal | 50.0591 |
| 50 mV down | 50.0590 |
| 50 mV up | 50.0592 |

At ss with wire = 2 the three read 50.0100, 50.0100 and 50.0102%.

## Nominal duty

The kicked start is judged over the two cycles from 1 ns, and the settled ring over the cycles that
start after 4 ns. Every clock is within 50 +- 0.3% in both windows, so the buffer is not changed.

| figure | tt | ss | ff | ss, wire = 2 |
|---|---|---|---|---|
| ring frequency (GHz) | 4.0015 | 4.0013 | 4.0018 | 3.9558 |
| duty from 1 ns, four clocks (%) | 50.005 to 50.088 | 49.891 to 50.059 | 49.914 to 50.237 | 49.839 to 50.010 |
| worst spacing from 1 ns (deg) | 0.18 | 0.21 | 0.74 | 0.22 |
| duty after 4 ns, four clocks (%) | 49.945 to 49.963 | 49.880 to 49.921 | 49.946 to 49.963 | 49.833 to 49.875 |
| worst spacing after 4 ns (deg) | 0.035 | 0.079 | 0.047 | 0.079 |
| delay, ring crossing to CK0 (ps) | 28.8 | 37.0 | 23.1 | 39.4 |
| power of one buffer (uW) | 750.7 | 509.7 | 1163.4 | 516.8 |
| power of one dummy (uW) | 648.0 | 423.6 | 1026.8 | 423.7 |
| CPU time of the bench (s) | 202 | 222 | 194 | 217 |

The presets put the ring at 4.0 GHz with wire = 1, so the wire = 2 run is 1.1% slower.
