# Mismatch bench windows on the kicked start

The open-loop deck now starts the ring from its balanced operating point with a 20 ps dip in
ring_en at 40 to 80 ps (FORCE in benches/loop.py), where it used to release a forced state at
0.32 ns. We measured how far short windows of that start sit from the settled figures, first on the
nominal deck and then on mismatch samples, and set the bench's windows, step and correction from
it. Every figure here is from the schematic.

## Nominal deck at tt

The bench's own open-loop deck without mismatch (sample_deck on 46e5c77) was run for 10 ns at the
nominal preset that the bench's curve gives at tt (band 7, 0.3668 V), with no reference edge, at
maximum steps of 0.5, 1, 2, 3 and 4 ps. A scratch driver called the bench's Runs.one through
`signoff sim` with the mismatch bench's cells. The table compares each window with the 0.5 ps run
over 6 to 10 ns (spacing errors within 0.04 deg of 90, duty 49.95%, 3.9746 GHz).

| window (ns) | largest spacing change (deg) | largest duty change (%) | frequency |
|---|---|---|---|
| 0.5 to 1.3 | 0.155 | 0.170 | +0.78% |
| 0.8 to 1.6 | 0.294 | 0.159 | +0.53% |
| 1.0 to 2.0 | 0.182 | 0.149 | +0.33% |
| 2.0 to 3.0 | 0.094 | 0.081 | +0.08% |
| 3.0 to 5.0 | 0.036 | 0.030 | +0.01% |

The ring's own zero crossings settle faster (0.08 deg in 1.0 to 2.0 ns). The clocks follow the
buffers' couplings, whose duty offset decays over several ns.

The runs cost 313, 176, 90, 71 and 72 CPU s for the 10 ns at 0.5, 1, 2, 3 and 4 ps. The time step
sits at the maximum throughout, so at 2 ps a linear crossing of a clock edge lands up to 0.1 ps
off, and its error beats with the period. On the ck0 to ck90 spacing over 6 to 9.5 ns the
standard deviation from cycle to cycle was 0.069 ps at 2 ps and 0.004 ps at 1 ps. A cubic through
the two samples either side of each crossing (fine_crossings in measure/edges.py) brings 2 ps to
0.017 ps, and every window at 2 ps then agrees with the 0.5 ps run within 0.015 deg and 0.015%. The
confirming runs now take 2 ps with the cubic, where they took 1 ps with a line.

## Samples at ss

Seeds 1 to 4 and the nominal deck were run for 8 ns at 2 ps at the ss preset (band 4, 0.2844 V),
through the same scratch driver on 46e5c77, and read with fine_crossings. Each sample is compared
with its own figures over 5 to 8 ns. Corrected means less the nominal's own difference between the
window and 5 to 8 ns, which is what the bench now does. The largest difference over the four
samples:

| window (ns) | spacing (deg) | spacing, corrected | duty (%) | duty, corrected |
|---|---|---|---|---|
| 0.5 to 1.5 | 0.430 | 0.426 | 0.229 | 0.118 |
| 0.8 to 1.6 | 0.470 | 0.392 | 0.209 | 0.110 |
| 1.0 to 2.0 | 0.370 | 0.329 | 0.187 | 0.090 |
| 1.5 to 2.5 | 0.301 | 0.259 | 0.146 | 0.071 |
| 2.0 to 3.0 | 0.237 | 0.192 | 0.113 | 0.053 |

Corrected, the ring's own spacing lands within 0.005 deg of the settled value in every window, so
the ring's transient is the same in every sample. What stays is each sample's own buffers. Seed 1's
ck90 to ck180 spacing moved from 1.15 deg at 0.8 ns to 0.81 deg at 7.3 ns and was still falling by
about 0.02 deg per ns, so the 5 to 8 ns reference is not settled either. The duty cycle's transient
is mostly common to the samples, and the correction halves it.

A window that held 0.1 deg at ss would have to start past 5 ns. The confirming runs alone would
then take about 21 runs x 6 ns x 9 CPU s/ns = 1130 CPU s, against the bench's 900. The bench takes
1.0 to 2.0 ns with the correction, which is closer to the settled figures than the 0.8 to 1.6 ns
window it had (0.33 deg and 0.09% against 0.47 deg and 0.21% on these four samples).

## Operating point

The decks' operating point went through dynamic gmin stepping, 6.1 CPU s on the nominal deck at tt
and 4.2 to 10.5 s with mismatch (seeds 1, 5, 12, 16 and 18, scratch op-only copies of the bench's
deck). With gmin stepping off (.options gminsteps=0) source stepping converged in 0.45 to 1.2 s on
the same decks. On the nominal deck it found the same balanced point, within 10 nV on the ring and
clock nodes and 40 uV on every other node, except the null comparator's output latch, which landed
the other way and which no clock sees. The bench tries source stepping first and falls back on the
loop deck's node sets with gmin stepping. At ff source stepping fails on every deck, so once it has
failed the bench goes straight to gmin stepping, which saved 41 CPU s
there (1284 CPU s on 50c23f5 against 1243 on 2790510).

At ff on c59b208 (`signoff sim signoff/boxelder.toml mismatch --corner ff`), 8 of 20 samples (seeds
4, 10, 12, 14, 15, 17, 19 and 20) found no operating point with any node set or step, through
dynamic and true gmin stepping, source stepping and the transient operating point. Taken apart on
seed 14's deck, the ring was not the cause: holding the eight ring phases at their balanced value
(.ic) still failed. The buffers' squaring stages are latches of equal inverters, and at the balanced
point their inputs sit 48 mV apart with mismatch (cp 0.334 V, cn 0.382 V on xbuf0), so the
operating point asked Newton for each latch's metastable point. Holding dp at vdd and dn at 0 in
every buffer for the operating point (.ic, released at the start of the transient) converged for
all 20. The latch drives only the buffer's outputs, so the ring and the couplings keep the same
operating point (within 0.1 uV on ph0p and xbuf0's ap at ss, seeds 1 and 5), and the ring's first
swing sets the latch.

## Retuning

On c59b208 at ss the first run's ratio to the nominal curve carried every sample to 4.0 GHz within
16 MHz, the ten that moved to band 3 included, where the band DAC's own error was most of it. The
bench now goes straight from the prediction to the confirming run. A confirming run that misses is
moved to the frequency window by the drift ratio and becomes one more point of the sample's own, and
the sample is confirmed again, three times at most. This replaced the frequency runs that a band
move or a first point more than 40 MHz off used to cost. Over the three corners 4 of 60 samples
missed once (all on a band they had moved to, at tt and ff, 21 to 29 MHz off) and landed on their
second run.

## Cost

CPU s of the whole bench with two runs at a time, by kind of run:

| corner, commit | frequency runs | drift run | confirming runs | total | before (CI on 4aa5944) |
|---|---|---|---|---|---|
| tt, 50c23f5 | 28, 340 s | 65 s | 24, 485 s | 891 | 1720 |
| ss, 2790510 | 27, 319 s | 71 s | 21, 463 s | 853 | 1516 |
| ff, 2790510 | 29, 554 s | 81 s | 22, 608 s | 1243 | 1774 |

The ff corner stays over the 900 s share. Its decks cost 12 to 14 CPU s per simulated ns against 9
to 10 at tt and ss, and its operating point needs gmin stepping (about 3.7 s a run). Shorter
windows would cut it further, at the price of a larger start transient in every figure.
