# Mismatch bench over its CPU share

On the matching redesign the mismatch bench took 759, 1003 and 1099 CPU s at ss, tt and ff against
its share of 900 (cf1633b, `BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml mismatch --corner C`,
schematic, seeds 1 to 20). Every figure here is from the schematic.

## Where the CPU went

The bench now writes a ledger of its ngspice runs (ledger.txt in its run folder) with each run's
attempts, CPU seconds and the solver's own counts from `rusage all`: operating point iterations,
transient iterations and timepoints. Iteration counts do not move with the load on the machine,
where CPU seconds do (the same 3600-iteration confirming run took 17 to 41 CPU s).

| kind of run (cf1633b) | ss: runs, CPU s | tt: runs, CPU s | ff: runs, CPU s |
|---|---|---|---|
| frequency runs (1.1 ns, 2 ps) | 27, 297 | 28, 351 | 30 (32 attempts), 486 |
| drift run (8 ns, 2 ps) | 1, 63 | 1, 80 | 1, 78 |
| confirming runs (2 ns, 2 ps) | 21, 399 | 24, 572 | 21, 534 |
| total | 759 | 1003 | 1099 |

Three of the confirming runs at tt are repeats (seeds 4, 7 and 18 moved from band 7 to band 8 and
landed 20 to 35 MHz high, then within 1 MHz on their second run). No other run was repeated.

The cost above the transient is the operating point. At ff source stepping fails after 566 to 983
iterations on the first decks, and dynamic gmin stepping then takes 717 to 1085 iterations (3.5 to
5.4 CPU s) on every run, against 1850 to 2140 iterations for the whole 1.1 ns transient of a
frequency run. At ss and tt source stepping converges in 76 to 110 iterations. The transient itself
runs at 3.4 to 3.7 Newton iterations a timepoint with the step held at its maximum, about 5.3 to
5.8 ms an iteration on an unloaded machine.

## What was changed

- Every run writes its node voltages at the shunt's release (ngspice `wrnodev` at 2 ps, before the
  ring_en dip). A later run on the same band takes those nearest its vctrl as nodesets, its own
  sample's where it has one and the nominal deck's otherwise, and converges in 5 to 11
  iterations. Where that fails (6 of 20 samples at tt on the nominal point, nominal runs 84 mV and
  more above the nearest point at ff) the same attempt goes on to source stepping, or to gmin
  stepping at ff. Seeds 1 and 2 at ff gave the same spacing and duty figures to the printed digits with
  and without the nodesets, and frequencies within 0.1 MHz.
- Frequency runs take a 2.5 ps maximum step. They read only the ring's zero crossings and are
  compared with nominal runs at the same step. They need 12% fewer iterations, and seed 1's
  frequency at the ff preset moved by 0.6 MHz (4.0729 to 4.0735 GHz).
- The drift run stops at 6 ns and its settled figures are read over 4 to 6 ns. On the cf1633b drift
  runs this moves the settled spacing by at most 0.023 deg, the duty cycle by 0.014% and the targets
  by 0.04 MHz against 5 to 8 ns.

## Results

Same seeds on the old bench (cf1633b) and the new one, two ngspice runs at a time:

| figure | ss | tt | ff |
|---|---|---|---|
| quad_err_deg, old and new | 2.207, 2.219 | 1.922, 1.919 | 1.642, 1.648 |
| duty_min_pct, old and new | 49.364, 49.370 | 49.449, 49.451 | 49.429, 49.432 |
| duty_max_pct, old and new | 50.419, 50.433 | 50.401, 50.408 | 50.396, 50.389 |
| largest change of one sample's spacing, duty | 0.028 deg, 0.02% | 0.051 deg, 0.02% | 0.045 deg, 0.02% |
| samples measured | 20 of 20 | 20 of 20 | 20 of 20 |
| CPU s, old and new | 759, 745 | 1003, 1059 | 1099, 801 |
| transient and operating point iterations, new | 127061, 581 | 144890, 1854 | 145512, 6507 |
| new run's commit | cfabeeb | 5f25f0b | cfabeeb |

At ff seed 10 lies between bands 8 and 9, and the new bench put it on band 9 where the old one put it
on band 8. Its spacing errors moved by at most 0.04 deg.

The tt run read 7.2 ms an iteration, against 5.8 and 5.3 at ss and ff, with the machine's load
average between 4 and 6 while it ran, so its CPU seconds stand above the others. A second run of
the same commit gave the same figures and iterations in 901 CPU s (6.1 ms an iteration). At 5.8 ms
an iteration its iterations would take about 850 CPU s. The ss and ff runs are on cfabeeb, before a
sample's own operating point served its later runs. Every sample there converged from the nominal
point in under 12 iterations, so 5f25f0b changes nothing at those corners.

## What was tried and dropped

- Confirming windows of 1.0 to 1.8 and 1.0 to 1.9 ns, read from the 2 ns runs of cf1633b, moved one
  sample's spacing by up to 0.146 deg at ff and quad_err_deg from 1.642 to 1.514. At 1.7 ns a clock
  has fewer than three rising edges in the window.
- A 2.5 ps step in the confirming and drift runs moved the clock spacing by up to 0.1 deg (nominal
  at ff 0.098 to 0.182 deg), while the ring's own spacing moved by 0.003 deg. The clock edges need
  2 ps.
- Frequency windows that end before 1.1 ns keep a single whole period on most runs, and windows
  starting earlier than 0.5 ns moved samples against the nominal runs by up to 14 MHz.
- `.options abstol=1e-10` cut the transient iterations by about 1% (ss, nominal runs).

## Saved vectors

The decks had no save statement, so ngspice kept every node of the deck at every timepoint while
the bench writes eight vectors (four in a frequency run). The decks now save only what they write.
A confirming deck (ss, seed 3) run twice, two at a time, took 15.47 and 15.16 CPU s against 16.47
and 16.78 s, with the same 3472 transient iterations and the same table byte for byte, so every
figure is that of a24b543.

| corner | CPU s | iterations (op, transient) | ms an iteration | commit |
|---|---|---|---|---|
| ss | 723 | 564, 127054 | 5.66 | 892b03f |
| tt | 726 | 1854, 144890 | 4.94 | 892b03f |
| ff | 716 | 6495, 145513 | 4.71 | a029292 |

The benches' code is the same on a029292 and 892b03f. The load average stood between 3 and 6 during
these runs, and the CPU per iteration moved with it. Every run gave 20 of 20 samples within 20 MHz
(the largest error 18.30, 19.07 and 17.45 MHz at ss, tt and ff) and these figures:

| figure | ss | tt | ff |
|---|---|---|---|
| quad_err_deg | 2.217 | 1.919 | 1.648 |
| duty_min_pct | 49.370 | 49.451 | 49.432 |
| duty_max_pct | 50.433 | 50.408 | 50.388 |

## Also tried and dropped

- `.options reltol=2e-3` took 3418 transient iterations on the deck above, and `vntol=1e-5` with
  `abstol=1e-10` 3400, against 3472. That is not worth moving the solution.
- Node sets from another band's point at ff. Newton did not converge on band 10 from the points of
  bands 9 and 12, nor at 535 mV from band 10 at 367.5 mV, and gmin stepping then took 850 to 990
  iterations as before.
- A first sample on each band that others are moved to, run ahead of them so that its miss would
  give the nominal curve a point there. At tt the first runs of the seven samples moved to band 8
  landed -19 to +36 MHz off, so the three that missed (seeds 4, 7 and 18, +21 to +36 MHz) carry
  their own band errors, which no nominal point removes.

## What is left

The iterations are 127.6k, 146.7k and 152.0k at ss, tt and ff. On a24b543 CI spent 6.14 ms an
iteration at tt (901 CPU s), and with the saved vectors taking about 8% off that, CI would land near
720, 830 and 860 CPU s, within the share but above 800 at tt and ff. The levers left are the three
repeated confirming runs at tt (10.7k iterations), the operating points at ff (6.5k iterations by
gmin stepping, and two attempts whose source stepping failed), and the 1 ns start of every
confirming run (about half of its 57% share). The last needs a run that starts closer to the
settled state, for example a confirming run that continues from the sample's own frequency run with
vctrl moved, with the drift run measuring the same step on the nominal deck.
