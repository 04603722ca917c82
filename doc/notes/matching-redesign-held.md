# Ring and buffer sized for matching, held on their branches

The ring sized for matching (branch ring), the AC-coupled clock buffer with its own dummy (branch
buffer) and the buffer's settle switch (branch wake) were built and measured block by block, merged
into main, and taken out again before landing, because two of their effects broke benches whose
rows the design already met. Their figures and notes stay on the branches.

## What the branches give

Every figure is from the schematic.

| figure | first design (main) | branches | run |
|---|---|---|---|
| buffers' spacing sigma at ss, buffer devices alone | 6.6 deg | 0.99 deg | mismatch bench, 6 samples, BOXELDER_MISMATCH_BLOCKS=d2c_buffer, branch buffer |
| ring's spacing sigma at ss, bias and ring alone | 1.9 deg | 0.79 deg | the same with bias,ring_vco,ring_stage, branch ring |
| ring current sigma from the frequency spread (ss, tt, ff) | 60% slow to 60% fast at ff | 1.4, 3.0 and 4.1% | the same, six samples a corner |
| ring and its core at tt | about 0.5 mW | 5.19 mW | ring bench, branch ring |
| eight buffers at tt | | 3.85 mW | d2c_buffer bench, branch buffer |
| nominal duty, four clocks (tt, ss, ff, ss at wire = 2) | 48.8 to 50.2% | 49.72 to 50.02% | d2c_buffer bench, branch buffer |
| coverage at nominal current and 12% either side, every corner | | 0 MHz uncovered | ring bench, branch ring |
| bw_mhz at code 2 with the pulse capacitors at 0.767 (tt, ss, ff) | 10.67, 7.67, 9.67 | 12.86, 9.05, 12.93 | model bench, branch model on the merged ring and buffer |

The two spacing shares add to about 1.3 deg of sigma at ss by root sum square, against 0.75 deg
for the quadrature row with a fifth of margin, so the redesign alone would not yet meet 3 deg over
80 spacings either (2.7 sigma of 1.3 deg is 3.4 deg).

## Why they did not land

- The resized ring drifts after it starts. Its frequency falls by about 1.3% with a time constant
  near 3 ns (doc/notes on the mismatch branch, mismatch-frequency-drift.md: 4.081 GHz at 1.07 ns,
  4.043 GHz settled at ss), most likely its tail mirrors' gates of several pF recharging after the
  start kicks the tails. Every short open-loop run reads it fast, so the loop bench's preset landed
  5.05 MHz off at ss, and the jitter budget's charge kicks stopped at tt and ss.
- The coupled buffer holds the ring's forced state on its coupling capacitors. When the ring
  starts, every coupled input sits half a swing from its trip point, and CK0 stayed silent for
  14.07 ns (3.5 reference cycles) at tt, with 41 deg of spacing at the first edge and 79.2 deg
  after 40 cycles (d2c_buffer bench wake case, settle held low, branch wake). The loop bench's
  transistor run at ss starts from standby, and stopped with "23 edges cover fewer than 8
  reference cycles" on CK0.
- The settle switch (branch wake) closes each feedback resistor while div_rst is high and brings
  the clocks back within one ring cycle of its opening, but the closed switch removes the first
  stage's Miller load and runs the ring 1.6% fast at tt while settle is high, and the open-loop
  decks of the loop and mismatch benches hold div_rst high into their measuring windows.

## What comes next

- Tail mirror gates that recover within a ring start, for example a gate node driven harder than
  by its own diode, or shorter mirrors at the same current share.
- A settle switch that keeps the ring's load as it is, and open-loop decks that release div_rst
  before their windows.
- Then the merge, and every bench rerun on it.
