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
second (48-fin PMOS) gives Nstart's gate an edge of 10 to 18 ps. The buffer alone starts the ring
about 60 ps sooner: with ph2n still held and 12 fins on Nstart1_n, the end sample at tt and -40 C
read 71.50 ps from the
isolation stage's crossing against 11.23 ps on 1a0e735 (wake part of the bench, run alone). The
held output therefore moves from ph2n to ph1n, an eighth of a period (31.25 ps) earlier on the
ring, which takes half of that back.

The enabling device was sized at ss and -40 C from the same end-sample reading (wake part, run
alone, with a 24-fin NMOS in the second inverter):

| Nstart1_n | end sample from the crossing (ps) |
|---|---|
| 12 fins | 31.33 |
| 4 fins | 26.28 |
| 2 fins | 16.23 |

With the zero-charge point near 18 ps there, 4 fins put the wake phase at +8.3 ps and 2 fins at
-2.6 ps (signoff sim relock at ss on b7fff8f and e109e01, with the raw-point transfer of the time,
doc/notes/relock-transfer-fit.md). Three fins put it at +5.3 ps, where the
late end of the sweep at ss and -40 C held 1.021 ps of err_ps, over the first design's 1.003 ps
(da14eed). The second inverter's NMOS, which loads the enabling edge, went from 24 to 40 fins, and
the wake phase there moved 4.0 ps earlier to +1.3 ps (739ab8e).

## Result

With the buffer the gate of Nstart rises in 10 to 18 ps. From the wake runs of the final
relock runs (ss on 739ab8e, tt and ff on fa0e6f1), times after the reference edge that starts the ring:

| corner at | Nstart gate 10 to 90% (ps) | sampling clock refd (ps) | ring's first rising crossing (ps) |
|---|---|---|---|
| ss, -40 C | 70 to 82 | 33.1 | 251.6 |
| ss, 125 C | 75 to 93 | 35.7 | 258.8 |
| tt, -40 C | 59 to 69 | 26.9 | 240.4 |
| tt, 125 C | 63 to 79 | 29.1 | 255.4 |
| ff, -40 C | 51 to 61 | 22.5 | 231.0 |

At tt the ring's first crossing now moves by 15.0 ps from -40 to 125 C (37.7 ps before), and at ss
by 7.2 ps (17.9 ps before).

Relock figures (`BOXELDER_SPICE_PROCESSES=2 signoff sim -j 1 signoff/boxelder.toml relock --corner C`
at ss on 739ab8e and at tt and ff on fa0e6f1, the model with leakage, kick, tuning and wake phase
measured on the schematic), with the wake phase from the zero-charge point. The first design's and
1a0e735's columns give cycles and err_ps:

| corner at | wake phase (ps) | cycles | err_ps | first design (4aa5944) | 1a0e735 |
|---|---|---|---|---|---|
| ss, -40 C | +1.27 | 8 | 0.895 | 8, 1.003 | 9, 0.970 |
| ss, 25 C | -1.94 | 8 | 1.118 | 9, 1.456 | 9, 1.270 |
| ss, 125 C | -3.50 | 10 | 2.248 | 12, 2.632 | 12, 2.895 |
| tt, -40 C | +18.63 | 12 | 1.382 | 10, 1.648 | 9, 0.915 |
| tt, 25 C | +12.45 | 11 | 1.681 | 24, 2.274 | 11, 1.246 |
| tt, 125 C | +3.21 | 39 | 4.615 | 58, 9.175 | 55, 9.875 |
| ff, -40 C | +32.00 | 30 | 1.493 | 36, 3.024 | 22, 0.810 |
| ff, 25 C | +21.95 | 35 | 2.666 | 41, 5.486 | 28, 1.458 |

The three rows that had fallen behind the first design are back: 8 cycles at ss and -40 C, and
err_ps at 125 C of 2.248 ps at ss and 4.615 ps at tt. At tt and 125 C the row now meets the
specification's 40 cycles and 5 ps.

The loop bench places its first sample from its own start run, which goes through the same start
buffer. `BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml loop --corner ss` on 6bdf67c
(schematic) gave lock_err_ps 3.413, step_mismatch_pct 2.66, spur_dbc -66.75, edge_spur_dbc
-61.89, power_mw 8.084 and count_err 0, against 3.342, 2.62, -74.21, -61.36, 8.082 and 0 on
cc10047, in 1313 CPU s. Every figure meets its limit, and the spur is 7.5 dB higher than before.

## Still wrong

At tt and -40 C the relock takes 12 cycles, against 10 on the first design and 9 on 1a0e735. The
late end of the sweep sets it: from the phase lines of that run, 10 cycles need the worst phase no
later than about +41.5 ps, so the wake phase no later than about +10.3 ps, and it lands at
+18.6 ps. Shifting the start by the 8 ps that would need breaks ss: err_ps at ss and 125 C reaches
the first design's 2.632 ps with the early end at about -40 ps, 5 ps earlier than now.

The buffer cut the drift with temperature but not the spread over corners. At -40 C the wake phase
at tt lies 17.4 ps later than at ss, against 8.4 ps on 1a0e735. Of that, 7.1 ps is the zero-charge
point itself (17.70 ps at ss against 10.62 ps at tt), which follows the sampler's tracking delay,
and about 4 ps is the couplings' recovery in the first reference cycle, which costs 6.0 ps at ss and
-40 C and 1.8 ps at tt. On 1a0e735 the slow edge made up part of it, probably because Nstart's
higher threshold at ss let go earlier on the ramp: the first pumped sample, taken back to 4.0 GHz,
read 1.3 ps later against the crossing at ss than at tt at -40 C there, and 5.3 ps earlier with the
buffer (4 fins, wake part alone). A start path that follows the sampler's delay (the ring's
release timed by a copy of the sampler's clock path and track switch, with ring_en only arming it)
is the fix we would try next.
