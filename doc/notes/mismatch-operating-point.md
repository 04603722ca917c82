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

## Fix

The mismatch bench now takes the operating point in the ring's start state: ring_en is held low from
time 0 (the start device holds ph0n at vdd), which the loop deck otherwise reaches at 60 ps. With
that state at the operating point the 240 ps of forced hold that follows serves nothing, so the
release edge moves from 300 ps to 40 ps and every run is 0.26 ns shorter. Seed 12's draw at ff then
converged in about 2 CPU s and ran at 3.051 GHz at band 10, 0.3835 V (no mismatch bench, a single
1.6 ns run).

The nominal deck at tt with this start holds its frequency to 0.2 MHz and its spacing to 0.01 deg
from 0.48 ns after release, as the old start did, so every window starts at 0.52 ns. The loop bench
itself keeps its own start, since it has no mismatch.
