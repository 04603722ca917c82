# Ring bench over its CPU share

The ring bench took 576 CPU s at ff in CI on a24b543, over its share of 480 (429 and 375 at tt and
ss). Every figure here is from the schematic, from `BOXELDER_PROCESSES=2 signoff sim
signoff/boxelder.toml ring --corner C`, with two ngspice runs at a time.

## Where the CPU went

The same bench on 433c219 took 427 CPU s at ff for 62 runs. Every run found its operating point by
dynamic gmin stepping. On band 10 at 0.2 V that took 956 of the run's 3876 solver iterations and
1.4 of its 6.3 CPU s, and the transient took the other 2920 iterations over 662 timepoints (4.4 a
timepoint at the 3 ps step). Without a save statement ngspice also kept every node of the deck at
every timepoint, though the bench writes three vectors.

## What was changed

- The first attempt of every run finds the balanced point by source stepping (`.options
  gminsteps=0 noopiter` beside the bias core node set). The plain Newton attempt before it is left
  out, since it failed on every run at every corner. Source stepping then takes 200 to 450
  iterations at ff. On four decks (bands 0, 6 and 31 at the window ends, band 10 in the middle) it
  agrees with gmin stepping within 0.18 mV on every node and to six digits in the ring's bias. A
  run where source stepping fails goes on to the old node sets with gmin stepping, and so do all
  later runs. No run needed that at any corner.
- Only the written vectors are saved. The same deck run twice, two at a time, took 7.54 and 6.92 CPU
  s against 7.75 and 7.33 s, and wrote the same table byte for byte.
- The bench prints the runs, CPU seconds and solver iterations of every kind of run (current,
  nominal, minus, plus, sweep, preset). Iterations do not move with the machine's load.

Two band runs at ff, each run beside its old deck, took 3266 and 3419 solver iterations against
3876 and 3918, and 5.78 to 6.14 CPU s against 6.48 to 6.99 s.

## Results

| corner | CPU s | solver iterations | runs | load average | commit |
|---|---|---|---|---|---|
| ss | 339 | 145901 | 58 | 4.7 to 5.1 | 9ceb2ed |
| tt | 304 | 151414 | 56 | 4.5 to 5.1 | 9ceb2ed |
| ff | 435 | 201814 | 62 | 4.5 to 6.4 | 9ceb2ed |
| ss, before the change | 311 | not printed | 58 | 6.3 to 6.4 | 433c219 |
| tt, before the change | 398 | not printed | 56 | 6.3 at its start | 433c219 |
| ff, before the change | 427 | not printed | 62 | 0.0 to 3.3 | 433c219 |

The bench's CPU seconds moved by 15% between runs of the same iterations (408 and 450 s at ff on
892b03f), so the rows before and after are compared by the paired runs above. Against 433c219 the
printed figures moved only in the sixth digit (a step of one in the last printed digit of
overlap_min, f_high_ghz, preset_ghz, kvco_min, kvco_spread_pct and slope0_mv_per_ps at one corner
or another), and the band tables by at most 0.1 MHz. That is within the operating point's own
tolerance, which can move a band by 0.035% (below).

At ff the nominal sweep holds 101622 iterations (30 runs), the two shifted sweeps 26236 and 26477
(8 runs each), the gain sweep 30178 (9 runs), the two preset runs 16178 and the current runs 1123.

## What was tried and dropped

- Node sets from an earlier run's operating point. Newton did not converge from the point of
  another band, nor from a run's own point as wrnodev writes it (band 6 at the top of the window),
  and 46 of 62 runs at ff fell back to gmin stepping. From such a node set gmin stepping landed 50 uV
  away in the bias core and moved the top of band 6 from 3.7039 to 3.7052 GHz (0.035%).

## What is left

ff stays near 420 CPU s on a loaded machine (435 s on 9ceb2ed), and CI ran 1.35 times slower than
an idle machine on a24b543 (576 against 427 CPU s). The two 5 ns preset runs hold 8% of the
iterations. Continuing the first preset run with vctrl corrected, instead of starting a second one,
would remove most of the second, but preset_ghz would then be read after a step rather than after
the start.
