# Model bench over its CPU share

The model bench holds 10 CPU minutes (600 s) a corner for the fit, the loop gain and the jitter
budget together. On the tree it was branched from it took 940 to 1040 CPU s. The fit alone was 730 to
810 s of that, and three quarters of the fit was the whole pll_core deck (about 74 ns of it).

## Cause

Every tuning point of the fit ran on the loop bench's deck, pll_core with its sixteen lane loads,
which costs about 12 CPU s for each simulated ns. The preset search (seven runs of 4 ns), the four
Kvco points, the preset run (7 ns) and the temperature run all paid that price, although they only
read the ring's frequency. The transfer run spaced its 16 samples by four ring periods. The pump and
null comparator decks held each level for a whole 4 ns reference cycle although a level is tracked,
held and pumped within 1 ns, and the pump deck ran eight more transients with an operating point
each for the pulse widths.

## Fix

- The search, the Kvco points and the temperature run go to the ring bench's deck (ring, bias,
  samplers, buffers), about 7 CPU s a run. On the first ring at tt, band 8 and the same vctrl it ran
  0.39 to 0.44 MHz (100 ppm) faster than the loaded pll_core, and its Kvco over the preset plus and
  minus 50 mV was 1.7857 GHz/V against 1.7865 (0.05%). The temperature coefficient agreed within
  0.02%. These comparisons were not repeated on the resized ring.
- The preset run goes. Its three figures (ring amplitude, sampler and divider delays) come from
  the transfer run, which runs the same deck at the same vctrl.
- The transfer samples are two ring periods apart. The held curve at tt agreed with the
  four-period run within 0.8 mV of its 330 mV swing at every point.
- The pump and null comparator decks step their reference every 2 ns, and the pump deck takes one
  edge at every code in the same run. A 4 ns and a 2 ns version of the new pump deck gave the same
  Gm (85.727 and 85.724 uS at tt) and pulse widths within 0.03 ps.
- `benches/model.py --loop-gain` (bench model_loop) measures only the search, the Kvco points, the
  transfer and the pump, for design work on the loop gain: 189 to 209 CPU s a corner on the resized
  ring.

A cut of the budget's kicks from 20 and 5 to 16 and 4 was tried and taken back: at ff the node
capacitance read 9% higher and rj_ps 9% lower (19.61 against 21.51 ps).

The bench prints the CPU and wall seconds of every step (cpu_s_fit_search, cpu_s_budget_kicks and
so on) and of the whole run (cpu_s, wall_s); the fit's steps go out before the budget runs. Every
run is charged the CPU of its own ngspice process. The ring bench's runs go through benches/ring.py,
which keeps no CPU figure, so the fit hands it a stand-in for its subprocess module that waits on
each run with wait4 and keeps the CPU for the thread that started it. Before that they were charged
what all the fit's children used meanwhile, which counted the other slot's runs twice.

## Cost by step

`BOXELDER_PROCESSES=1 signoff sim signoff/boxelder.toml model --corner X`, schematic, one ngspice
run at a time, the machine shared with five other designers. The first ring: before is this branch
with only the accounting added (commit 43244d9), after is commit 3f11915's code (ss and ff with 16
and 4 kicks, since taken back). CPU seconds move by 10 to 30% with the machine's load: the ten
band-end runs, which did not change, took 71 s in the first tt run and 82 s in the second.

| step | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| search | 330 | 60 | 51 | 57 |
| Kvco points (and preset run before) | 189 | 24 | 27 | 29 |
| temperature | 38 | 6 | 6 | 7 |
| sampler transfer | 197 | 96 | 92 | 98 |
| band ends | 71 | 82 | 89 | 70 |
| pump | 52 | 31 | 32 | 29 |
| dz_pfd | 53 | 60 | 52 | 51 |
| null comparator | 15 | 8 | 7 | 7 |
| filter leak, fll_pump | 1 | 1 | 1 | 1 |
| fit | 946 | 367 | 356 | 347 |
| budget kicks | 156 | 204 | 135 (16 and 4) | 150 (16 and 4) |
| budget held .noise | 59 | 71 | 65 | 52 |
| whole bench | 1161 | 642 | 557 | 549 |

On the resized ring (commit a489d23) the fit took 377, 298 and 395 CPU s at tt, ss and ff. The
budget did not finish in those runs (doc/notes/budget-kick-charge.md), so the whole bench's figure
on the present design is not measured. With the budget's 200 to 280 s of the first ring it would
stand at about 580 to 680 CPU s, at or above the 600 s share, and the budget's longer kick spacing
adds to it.

## What moved

At tt the fit on commit 3f11915's code against the fit on 43244d9 (same design):

| figure | before | after | change |
|---|---|---|---|
| ring.vctrl (V) | 0.322068 | 0.321846 | 0.22 mV lower, the ring deck's 100 ppm |
| ring.kvco_max (GHz/V) | 1.8078 | 1.8068 | -0.06% |
| ring.temp_coefficient (1/K) | 0.0036694 | 0.0036688 | -0.02% |
| sampler.slope (mV/ps) | 4.974 | 5.019 | +0.9% |
| pump.gm (uS) | 86.69 | 85.72 | -1.1% |
| bw_mhz, pm_deg | 10.697, 71.02 | 10.668, 71.02 | -0.3%, 0 |
| rj_ps | 17.821 | 17.363 | -2.6% |

At ss the slope moved from 3.561 to 3.435 mV/ps (-3.5%) and bw_mhz from 7.974 to 7.674 MHz. The
held curves agree point by point, so the slope's change is the cubic fit near the null, which
runs through the four or five points within an eighth of a period of it: the samples fall 0.2 to
4.7 ps elsewhere on each run. Two earlier runs at ss gave 3.35 and 3.56 mV/ps. The slope is therefore known to about 4% at ss and 1% at tt, whichever spacing is
used. Gm moved because the ring stand-in of the pump deck now steps from one level to the next in
the track phase, as its comment always said, where it used to ramp over the whole cycle, so the
held points near zero sit elsewhere on the pump's curve. Of the budget's inputs only the preset
(0.22 mV lower) and the loop's shaping (0.3% less bandwidth) changed at tt, and the ring's noise at
1 MHz read 0.3 dB lower (-60.7 against -60.4 dBc/Hz). We did not run the budget alone at the old
preset to separate the two. The estimate's kick linearity and symmetry figures moved by as much
between the two runs (3.85 to 2.72% and 3.5 to 7.2%).

## On the redesign with the budget running

With the budget's kicks mended (doc/notes/budget-kick-placement.md) the whole bench runs at every
corner. `BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml model --corner C` on commit 5f4abc4,
schematic, the machine shared with three other designers:

| step | tt | ss | ff |
|---|---|---|---|
| fit | 405 | 352 | 391 |
| budget kicks | 305 | 249 | 254 |
| budget held .noise | 106 | 52 | 80 |
| whole bench | 816 | 653 | 725 |

The kick runs are the free run (about 30 ns), the single-charge run (about 27.5 ns) and the
doubled run (about 8.6 ns), at about 4 CPU s for each simulated ns. The free run now goes first, so
the kicks add wall time but no CPU.

Every noise analysis of a held point solved its operating point again by gmin stepping, about 600
Newton iterations each and seven times a point (8.6 CPU s for held_03 at tt, 7.6 s of it in matrix
loads). The held points now solve it once in a short op deck and give the solution as the noise
deck's node set, so each analysis converges directly. On held_03 at tt the two decks take 1.25 and
0.87 CPU s, and every density agrees with the old deck's within 1e-9 of the total. The budget alone
at ss on the fit of the run above went from 301 to 277 CPU s, with every figure unchanged
(`signoff sim signoff/boxelder.toml budget --corner ss`, BOXELDER_FIT, commit 2714257).
At ff the whole bench on commit 8b02003 took 806 CPU s: the fit 453, the kicks 322 and the held
.noise 31 (80 on 5f4abc4), with rj_ps unchanged at 4.655 ps.

The fit's own CPU moved by up to 40% between runs of one commit with the machine's load (ss 352 and
507 s, ff 391 and 500 s, the fit's figures identical), so the bench is at or above its 600 s share
at every corner. Fewer kicks would bring it under. The last cut tried (16 and 4) moved rj_ps by
9% at ff, but on the first ring and with kicks placed from the nominal period, so it has not been
tried on the present placement.

## Fewer kicks and a shorter band search

The fit's figures cannot move without moving pm_deg and bw_mhz or the fits that the logic bench
reads, so only steps that give the same figures were cut there. The budget's kicks may move within
the estimate's own scatter, which the samplers' reference edges set at about 6%
(doc/notes/budget-kick-reference-edges.md).

- The budget takes 16 main and 4 complement kicks in place of 20 and 5, and the kick-free run stops
  where the kicked run needs it (4 cycles past the last slot at 1.02 times the nominal period, not 8
  cycles at 1.05). The kick runs went from 30.0, 27.5 and 9.3 ns to 23.0, 22.5 and 9.3 ns of ring
  deck, 18% less. A 3 ps largest step in the kick runs was tried at ff and stopped the bench on the
  symmetry check (26.0% against 20%), so the step stays at 2 ps.
- The band search starts from the band ends' table, which the fit measures anyway, in place of
  bands 4 and 12 at the middle of the window (doc/model_fit.md). It ends on the same band and vctrl
  with 5, 6 and 6 runs at tt, ss and ff against 7, 7 and 8.
- A larger step for dz_pfd (3 ps) moved dead_zone_ps from 102.1 to 101.7 ps at ff and 4 ps stopped
  the run, so dz_pfd stays at 2 ps.

Every fit figure, pm_deg and bw_mhz came out the same as before at every corner, and the fits equal
model/fits within every digit but cost and generated_by, so make model was not run again. The kicks
moved these figures:

| figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| rj_ps | 3.894, 3.810 | 3.802, 3.749 | 4.655, 4.676 |
| ring L at 1 MHz (dBc/Hz) | -73.2, -73.4 | -74.8, -74.9 | -72.9, -72.9 |
| linearity, settle, symmetry (%) | 3.25, 1.75, 12.4 and 2.91, 1.74, 12.0 | 3.70, 0.46, 6.9 and 3.09, 0.50, 8.7 | 4.12, 2.70, 18.5 and 4.34, 2.58, 18.9 |
| largest phase gap (cycle) | 0.053, 0.065 | 0.053, 0.065 | 0.052, 0.065 |

isf_node_ff, isf_q_max_fc, isf_gamma_rms and isf_gamma_dc moved further, by 31 to 68%, because the
node capacitance is now read against the shifted free run (doc/notes/budget-node-capacitance.md).

## Cost on the present tree

Each figure is `BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml model --corner C`, schematic,
on a machine shared with three other designers running two ngspice processes each. Before is commit
c40d695 (a24b543's bench with the ring runs charged their own CPU), after is 7b25f0a, each pair run
back to back. The first pairs ran under a full machine, and the load fell during the ff after-run.
The later pairs ran on an almost idle machine.

| step (CPU s) | tt before | tt after | ff before | ff after | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|---|---|---|
| load | full | full | full | falling | idle | idle | idle | idle |
| search | 60.6 | 31.3 | 70.1 | 40.1 | 39.5 | 27.4 | 37.0 | 32.1 |
| band ends | 82.6 | 71.6 | 80.5 | 76.3 | 63.7 | 65.5 | 56.5 | 71.2 |
| Kvco points | 28.9 | 32.3 | 29.7 | 27.4 | 22.8 | 22.4 | 24.0 | 19.6 |
| temperature | 7.0 | 9.9 | 7.6 | 6.8 | 5.5 | 5.9 | 5.4 | 5.9 |
| sampler transfer | 110.1 | 126.1 | 102.1 | 86.9 | 78.9 | 79.9 | 93.5 | 84.7 |
| pump | 33.0 | 30.0 | 30.0 | 27.4 | 27.2 | 27.4 | 29.4 | 30.8 |
| dz_pfd | 63.7 | 69.5 | 56.9 | 48.6 | 49.3 | 49.1 | 54.3 | 55.2 |
| null comparator, filter leak, fll_pump | 8.2 | 9.9 | 7.6 | 7.1 | 7.8 | 8.1 | 7.3 | 8.0 |
| budget kicks | 246.9 | 193.3 | 243.1 | 197.8 | 206.9 | 198.2 | 213.8 | 204.6 |
| budget held .noise and detector | 22.6 | 24.4 | 22.5 | 20.2 | 23.7 | 24.2 | 17.1 | 19.2 |
| whole bench | 664 | 598 | 650 | 539 | 526 | 508 | 538 | 531 |

The same step moves by up to 25% between runs of unchanged decks (band ends at ss: 56.5 and 71.2 s),
so single pairs show the cuts only roughly. The counts do not move: the kick runs take 27891 time
points against 33957 at tt (18% fewer), and the search 5, 6 and 6 runs against 7, 7 and 8. Other
runs of 7b25f0a took 605 (tt), 496 (ss) and 637 (ff) CPU s. The bench is within its 600 s at ss in
every run and at tt and ff in most, but not with margin: on a full machine tt and ff reach 598 to
637 s.

The model_loop bench (`benches/model.py --loop-gain`) and the budget bench repeat parts of this
bench, but no row reads them, so signoff run does not start them and they cost CI nothing. The loop
bench does repeat the whole fit but the search, in its own process (300 to 460 CPU s a corner). It
runs neither the search nor the budget, so the cuts above do not reach it.
