# Start buffer for the ring's wake

On the matching redesign the relock bench gave 9 cycles at ss and -40 C, where the first design gave
8, and err_ps at 125 C of 2.895 ps at ss and 9.875 ps at tt, against 2.632 and 9.175 ps
(signoff sim relock on 1a0e735, schematic). In each the worst phase was the early end of the
sweep, because the wake phase landed 11 to 32 ps early (doc/notes/relock-early-wake-phase.md).

## Cause

ring_en reached Nstart's gate straight from the logic's pin driver (INVxp67, two fins) and had to
swing 240 fins. Nstart lets go of the held output only near the top of that edge, so the ring's
start followed the edge's slow tail. From the wake runs of
`signoff sim signoff/boxelder.toml relock --corner C` on 1a0e735, times after the reference edge
that starts the ring:

| corner at | ring_en 10 to 90% (ps) | sampling clock refd (ps) | ring's first rising crossing (ps) |
|---|---|---|---|
| ss, -40 C | 62 to 228 | 32.8 | 273.5 |
| ss, 125 C | 68 to 285 | 35.6 | 291.4 |
| tt, -40 C | 53 to 195 | 26.7 | 265.2 |
| tt, 125 C | 58 to 251 | 29.0 | 302.9 |
| ff, -40 C | 46 to 173 | 22.4 | 256.7 |

At tt the ring started 37.7 ps later at 125 C than at -40 C, while the sampling clock moved by
2.3 ps. That drift is most of the 29 ps by which the wake phase fell from -2.77 to -32.09 ps.

## Fix

Two inverters of our own in ring_vco drive Nstart from ring_en. The first inverter's enabling
device (Nstart1_n) is small on purpose, since its delay sets where the wake phase lands, and the
second (48-fin PMOS) gives Nstart's gate an edge of 10 to 20 ps. The buffer alone starts the ring
about 60 ps sooner: with ph2n still held, the end sample at tt and -40 C read 71.50 ps from the
isolation stage's crossing against 11.23 ps on 1a0e735 (wake part of the bench, run alone). The
held output therefore moves from ph2n to ph1n, an eighth of a period (31.25 ps) earlier on the
ring, which takes half of that back.

The enabling device was sized at ss and -40 C from the same end-sample reading (wake part, run
alone):

| Nstart1_n | end sample from the crossing (ps) |
|---|---|
| 12 fins | 31.33 |
| 4 fins | 26.28 |
| 2 fins | 16.23 |

With the zero-charge point near 18.5 ps there, 2 fins put the wake phase at -2.6 ps, where
err_ps (1.027 ps at the early end) already exceeded the first design's 1.003 ps, and 4 fins at
+8.3 ps, where the late end took 9 cycles (signoff sim relock at ss on e109e01 and b7fff8f). Three
fins are kept.
