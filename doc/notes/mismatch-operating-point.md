# A mismatch sample whose operating point is not found

On the design with the ring's four steering pairs and the buffer tail biased from the bias block,
`make mismatch CORNER=ff` stopped at sample seed 12: the operating point of the open-loop pll_core
failed with both node sets of the loop bench and at both maximum steps, so the bench exited without
figures. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating
point all failed, and the last iterate had the dummy buffers on stage 1 at about 20 kV. Every sample
at ss and tt converged.

## Cause

The loop deck holds ring_en high at the operating point, so the DC solution is the ring's balanced
point: all eight phases at one voltage, and every stage and buffer at its own unstable equilibrium.
We bisected seed 12's draw at ff (band 10 at 0.3835 V, and band 12 at 0.3551 V failed the same way)
by reading its 865 shifts from the failed run's device table and setting subsets of them on the
nominal deck with `alter @device[delvtrand]` before the transient (50 ps runs):

| shifts set | devices | operating point |
|---|---|---|
| all | 865 | fails |
| ring_vco, bias, buffers, samplers or the loop's other blocks, each alone | 13 to 355 | converges |
| all but the bias block | 852 | converges |
| all but ring_vco | 784 | converges |
| all but the buffers and dummies | 713 | converges |
| ring_vco with the buffers and dummies | 233 | fails |
| ring stages 0 and 2 with one dummy buffer on stage 1 (xdmy1a or xdmy1b) | 35 | fails |
| ring stage 0 or stage 2 alone with both stage-1 dummies | 46 | converges |

The failure follows no single block: the whole draw but the 13 bias devices converges, while 35
devices of the ring and one dummy fail. It is Newton's path to an unstable equilibrium at the
corner of highest gain (ff, -40 C), not a fault of a device, and the circuit itself never rests at
that point.

## A start-state operating point, then withdrawn

Taking the operating point in the ring's start state (ring_en held low from time 0) converged for
seed 12's draw at ff in about 2 CPU s, and the bench ran all 20 samples at ff that way on the first
design. The buffer that followed couples the ring through 12 fF into a stage biased by a 20 Mohm
feedback resistor (doc/notes/d2c-coupling-start.md). An operating point in the start state charges
those capacitors to the forced levels, which then decay with a time constant near 240 ns: the
nominal deck at ss left ck0 high through the whole 1.6 ns run while ck90 switched. At the ring's
balanced point the coupling charges to the ring's own common mode instead, so the bench is back on
the loop deck's start (balanced operating point, start state from 60 to 300 ps).

A sample whose operating point is not found is printed as failed and counts against the rows.

On the resized ring and coupled buffer, seed 12's draw at ff converged at the first attempt with the
loop deck's start, at bands 6, 8, 10 and 12 with vctrl at the middle of the window (single 50 ps
runs of the bench's deck, 8.8 to 9.5 CPU s each). The whole bench at ff on that design has not run.
