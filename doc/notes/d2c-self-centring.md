# Self-centring clock buffer

The d2c_buffer now switches at the crossing of its two inputs by construction. Each ring node is
coupled through a 12 fF capacitor into a linear inverter stage whose input is held at its own trip
point by a 20 Mohm feedback resistor, so the ring's common mode never reaches an offset-sensitive
device and each first stage's threshold offset is divided by its gain. A differential second stage
follows, then squaring inverters with equal cross-coupling and the output driver.

| stage | devices (lvt, l = 20 nm, fins n/p) | purpose |
|---|---|---|
| coupling | Cc = 12 fF, Rf = 20 Mohm a side (ideal, scaled by c_spread and r_spread) | blocks the ring's common mode, biases the first stage at its trip point |
| first stage | amplifier 12/16, diode load 2/2, a side | linear gain near 5, keeps the ring's differential crossing |
| differential stage | amplifier 16/20, diode load 6/8, cross-coupled load 4/6, a side | differential gain near 4, common-mode gain near 1 |
| squaring | inverters 16/20 with cross-coupled inverters 16/20 | averages both sides' edges |
| driver | 17/20, and an equal dummy driver with a 2 fF line on the other side | drives the phase line, four lane_load inputs and the divider input |

The vbn port is no longer used. It is kept because ring.py and relock.py instantiate the buffer with
it, and the bias block still draws 15 uA for its tail gate.

The dummy (analog/d2c_dummy.sp, ports vdd vss inp inn) holds the coupling, the first stage and the
differential stage with its loads, so the first stage swings and loads the ring as in the buffer.
The squaring inverters' gates are replaced by 2.4 fF. pll_core puts four dummies on stages 1 and 3,
and the dummies' phase lines and divider-input copies are gone.

## Sizing against the budget

The budget gives the buffers 0.55 deg of spacing sigma at ss, 0.38 ps at 4 GHz, so 0.27 ps for each
buffer's rising edge. Every offset is 10 mV on two fins scaled by sqrt(2/nfin). Transconductance per
fin near the trip point is 76 uS (n) and 54 uS (p), from an operating point at tt. The ring's
differential slope at ss is 2 pi x 4.26 GHz x 0.182 V = 4.87 mV/ps (bench amplitude below).

- First-stage gain: 1776 uS of amplifier against 260 uS of diode load and 76 uS of gds gives 5.3.
  The coupling keeps 12/(12 + 3.0) = 0.80 of the ring's swing, so the ring sees a gain of 4.2 to b.
- First-stage offset: the four devices' offsets, weighted by their gm, move the trip point by
  2.54 mV (sigma). The two sides differ by 3.59 mV, which is 3.59/4.2 = 0.85 mV at the ring, or
  0.85/4.87 = 0.17 ps.
- Differential-stage offset: 3.08 mV a side referred to its input, 4.35 mV between sides, 1.03 mV at
  the ring, 0.21 ps.
- Front end by this arithmetic: 0.27 ps an edge, 0.38 ps of spacing, 0.55 deg at 4.26 GHz.

The squaring stage and the driver add delay mismatch, which the arithmetic above leaves out. On the
run before the last resize (half the squaring fins) they gave 0.76 deg of spacing sigma alone.

## Mismatch runs

`BOXELDER_MISMATCH_BLOCKS=d2c_buffer BOXELDER_SAMPLES=6 BOXELDER_PRESET=3:0.3389 signoff sim
signoff/boxelder.toml mismatch --corner ss`, schematic, seeds 1 to 6, mismatch on the four buffers'
devices only. The old preset ran the samples at 4.12 to 4.17 GHz, so the last row repeats the run
without BOXELDER_PRESET, whose search chose band 2 where the old buffer needed band 3 (221 of its
599 CPU s). Its nominal run gives 0.14 deg and 50.03 to 50.13% of duty. The last two rows are
the committed design, commit c951fed (3100bee changed only the bench).

| design | buffer spacing sigma (deg) | worst spacing (deg) | duty range (%) | duty sigma (%) | CPU s |
|---|---|---|---|---|---|
| before this work (quadrature note, every device) | 6.6 | 23.56 | 41.32 to 52.35 | | |
| linear first stage (loads 3/4), squaring 8/10 with equal cross-coupling, Cc 8 fF | 2.96 | 6.40 | 47.71 to 50.72 | 0.82 | 356 |
| the same with a differential stage 8/10 before the squaring | 1.73 | 3.89 | 49.20 to 50.92 | 0.51 | 348 |
| same, squaring and drivers only | 0.76 | 1.32 | 49.38 to 50.49 | 0.29 | 374 |
| committed: first-stage loads 2/2, later stages doubled, Cc 12 fF | 0.98 | 1.84 | 49.64 to 50.49 | 0.26 | 310 |
| committed, preset searched (band 2, 0.3850 V, 4.000 GHz) | 0.99 | 1.87 | 49.62 to 50.50 | 0.27 | 599 |

The committed buffer meets the duty share (0.26% against 0.7%) but not the spacing share (0.98 deg
against 0.55 deg). If the squaring stage and drivers now give about 0.76/sqrt(2) = 0.54 deg (not
measured), the front end gives about 0.82 deg, 1.5 times the arithmetic, since the gain at 4 GHz is
below the gain at DC. Raising the ring's amplitude at ss from 0.182 V toward 0.3 V divides the
front end's share by about 1.6, which would bring the total to roughly 0.75 deg. The squaring stage's
delay mismatch then dominates, and halving it again costs about 0.1 mW a buffer.

## Bench

`signoff sim signoff/boxelder.toml d2c_buffer --corner X`, schematic, commit 3100bee. The ring is
ring_vco at the ring bench's preset (tt band 8 and 0.3233 V, ss band 3 and 0.2769 V, ff band 10 and
0.3835 V), fed from bias, with a sampler on every stage, four buffers and four dummies as in pll_core,
and a 2 fF line, four lane_load inputs and an INVx2 divider input on every clock. The ring is held in
its forced state from 40 to 300 ps.

Run 0 is the design as drawn, judged from 1 ns as the mismatch bench judges it. The feedback time
constant is about 50 ns, so the later runs take the feedback resistors at 200 kohm to reach the
steady state within 6 ns. The mean current through them is zero in the steady state whatever their
value, so that duty is the design's. At ss a series source between the ring and the CK0 buffer moves
the buffer's input common mode by 50 mV either way (a bench stimulus on the real ring).

| figure | tt | ss | ff | ss, wire = 2 |
|---|---|---|---|---|
| ring frequency (GHz) | 4.430 | 4.263 | 4.440 | 3.801 |
| ring amplitude, common mode at CK0's input (V) | 0.236, 0.512 | 0.182, 0.509 | 0.258, 0.536 | 0.182, 0.509 |
| duty, steady state, four clocks (%) | 49.78 to 50.02 | 49.72 to 50.01 | 49.82 to 49.89 | 49.71 to 49.92 |
| duty of CK0 with the common mode 50 mV down, up (%) | | 49.88, 49.88 | | 49.84, 49.84 |
| duty from 1 ns after the start (%) | 50.04 to 50.27 | 50.03 to 50.09 | 50.03 to 50.43 | 49.96 to 50.07 |
| CK0 duty within 0.3% of its 1 ns figure from (ns) | 0.57 | 0.75 | 0.59 | 0.82 |
| delay, ring crossing to CK0 (ps) | 30.3 | 39.5 | 24.1 | 42.8 |
| one buffer, one dummy (uW) | 530, 433 | 363, 285 | 812, 685 | 360, 285 |
| CPU s (simulated ns) | 53.9 (12) | 120.8 (24) | 62.5 (12) | 101.7 (24) |

The bench's spacing figures come from one cycle and read up to 0.53 deg, where the mismatch bench's
nominal run, averaged over its window, gives 0.12 deg at ss.

The eight buffers take 4 x 530 + 4 x 433 = 3.85 mW at tt, within the 4 mW of the budget.

## Input load

The buffer loads the ring less than the old one. With the old buffer on all eight places the same
bench gave 3.990 GHz and 0.195 V at ss (scratch run, not committed), against 4.263 GHz and 0.182 V
now. The ring's bands move up by about 7%, which would lift f_low_ghz at ss from 3.328 to about
3.55 GHz (an estimate). The ring bench has not been run on this buffer. A larger first stage, which
also cuts its offset, would bring the load back.

## Start and wake

The feedback resistor sees the first stage's gain, so the coupling's time constant is
20 Mohm / 6.3 x 15 fF = 48 ns at tt (12 reference cycles) and about 70 ns at ss, and its high-pass
corner is 3.3 MHz. After the bench's 260 ps forced state the buffer is clean within two ring cycles of
the restart at 300 ps (table above), because the coupling capacitors barely charge in that time. A long standby is
different: ph0n held at vdd displaces the first stage's input by about 0.8 x 0.19 V = 0.15 V against
a signal of 0.073 V at ss, so CK0 has no edges for about 0.72 time constants (about 12 reference
cycles at ss) and its duty is within 0.3% only after about 5.4 time constants (about 90 reference
cycles). These are estimates and were not simulated. doc/notes/d2c-coupling-start.md gives the
trade against shorter time constants.
