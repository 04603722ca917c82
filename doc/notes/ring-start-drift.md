# Ring frequency after the balanced start

The ring bench starts the ring from its balanced operating point and kicks it with a 40 ps dip in
ring_en. The ring has its full swing almost at once, but it runs fast for the first few ns and its
supply current settles with it. We ran the bench's own deck (deck() in benches/ring.py as of
46e5c77, ring with its eight buffers and four samplers, schematic) for 8 ns in single ngspice runs
outside the bench, one band a corner, and read the frequency over whole cycles in windows after the
kick. Each read is given against the read from 6 to 8 ns.

| window (ns) | ss, band 4, 0.2815 V | tt, band 8, 0.500 V | ff, band 8, 0.535 V |
|---|---|---|---|
| 0.9 to 1.9 (short runs) | +0.240% | +0.350% | +0.447% |
| 1.1 to 2.4 (long runs) | +0.155% | +0.226% | +0.278% |
| 2 to 3 | +0.070% | +0.072% | +0.117% |
| 3 to 4 | +0.021% | +0.015% | +0.028% |
| 4 to 5 (preset runs) | +0.004% | +0.002% | +0.008% |
| ring power, 0.9 to 1.9 | +0.43% | +0.64% | +0.74% |

From one 1 ns window to the next the drift falls by a factor of 3.3 to 4.8, a time constant of
0.64 to 0.84 ns (1 ns / ln 4.8 and 1 ns / ln 3.3). The swing settles much sooner. The differential
amplitude of ph0 is within 1% of its final value by 0.3 to 0.5 ns at every corner, also at band 0
at the bottom of the window (2.1 GHz at ff, the slowest run of the bench), so every window the
bench reads starts after the ring has its full swing.

## Effect on the rows

In the short runs the bands that set the rows read 0.19 to 0.88% fast, more at the bottom of the
window than at the top. We ran those band ends again for 5 ns with the same deck (schematic) and
read them from 4 to 5 ns. Band ends are given with the band in parentheses.

| corner | f_low_ghz, short / settled | f_high_ghz, short / settled | overlap_min, short / settled |
|---|---|---|---|
| ss | 3.3040 / 3.2933 (1) | 5.1956 / 5.1858 (9) | 0.5296 / 0.5298 (1 and 2) |
| tt | 3.1884 / 3.1652 (4) | 5.3693 / 5.3542 (14) | 0.6691 / 0.6701 (4 and 5) |
| ff | 2.9750 / 2.9497 (5) | 5.4538 / 5.4372 (17) | 0.7158 / 0.7238 (5 and 6) |

- f_low_ghz and overlap_min read on the safe side in the short window.
- f_high_ghz reads 10 to 17 MHz high, while it stays at least 435 MHz above 4.75 GHz.
- Coverage is 0 MHz either way.

We kept the short window. Reading every band after the drift would take 5 ns runs, about 2.6 times
the cost of the 1.9 ns runs.

## Preset

The drift does matter to the preset. The bench used to place the preset on a straight line between
the two window ends of the preset band's short runs. At ss that gave band 4 at 0.2815 V, which
settles at 3.9785 GHz (the 8 ns run above), 21.5 MHz below 4.0 GHz. About 9.5 MHz of that is the
drift and the rest is the curvature of the tuning curve. A preset 21 MHz off is enough for the loop
to slip cycles.

The bench now runs the 9-point sweep of the preset band first and then the preset runs, 5 ns each,
read from 4 to 5 ns. The first one is placed on the sweep, and each next one is moved by the sweep's
local slope until it is within 1 MHz of 4.0 GHz (three runs at most). Kvco at the preset still takes
the preset run's read from 0.9 to 1.9 ns, which is the window of the sweep. short_run_drift_pct is the
preset run's short-window read against its settled read. The ring bench on 9b150fa
(`signoff sim signoff/boxelder.toml ring --corner C`, schematic) reached the target in two preset
runs at every corner.

| corner | preset_band | preset_vctrl (V) | preset_ghz | short_run_drift_pct |
|---|---|---|---|---|
| ss | 4 | 0.2929 | 4.00003 | 0.233 |
| tt | 7 | 0.3803 | 4.00015 | 0.401 |
| ff | 10 | 0.3516 | 4.00010 | 0.486 |

## Run time

The bench's share is 480 CPU s a corner. Before these changes it took 366 CPU s at ss and 661 at ff
(`signoff sim signoff/boxelder.toml ring --corner C` on 46e5c77), almost all of it in 1.9 ns band
runs of 5 to 8 CPU s each. Two changes cut the band runs without touching a row:

- At the shifted ring currents only coverage is asked, so bands are skipped at the widest stride the
  nominal windows allow (2 at ss, 3 at tt and ff, at most 4), a skipped band is run only where its
  neighbours leave a gap inside the range, and the sweep stops once its bands cover 3.5 and 4.75 GHz.
  f_low_ghz and f_high_ghz at those currents are then only those of the bands run.
- The lowest and highest band of a sweep first run the window end that faces the range, and their
  other end only if that end reaches the range.

The preset adds two 5 ns runs.

The same command on 9b150fa, one corner at a time, gave the following (CPU s and runs by kind, from
the times of each run folder's deck and table, with one ngspice run at a time).

| kind of run | ss | tt | ff |
|---|---|---|---|
| band runs, nominal current | 101 (20) | 143 (24) | 197 (28) |
| band runs, shifted currents | 105 (20) | 92 (14) | 116 (16) |
| Kvco sweep | 47 (9) | 53 (9) | 83 (9) |
| preset | 25 (2) | 28 (2) | 37 (2) |
| band 0 and band 31, 2.4 ns | 13 (2) | 15 (2) | 19 (2) |
| ring current (op) | 2 (5) | 5 (5) | 9 (5) |
| cpu_s of the bench | 294 | 335 | 461 |

The machine was shared with other benches, and the cost of a run moved by up to about 20% between
repeats, so ff has little room under its share.
