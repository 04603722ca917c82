# Loop bench within its CPU share: committed fit, ring-deck search, shorter runs

The loop bench holds a share of 18 CPU minutes (1080 s) a corner. In the clean-clone CI run of
a24b543 it took 1689, 1615 and 1882 CPU s at tt, ss and ff. It now takes 912, 838 and 1001 s
(`BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml loop --corner C` on aa6053c, one corner at a
time, schematic). Every loop row is still met, and each is computed as before.

## Where the CPU went

Before: ss on cc10047, tt and ff on 7cc1555 (doc/notes/loop-bench-wake-codes.md). After: aa6053c.
Other designers' runs shared the machine in both, and the same deck's CPU s/ns moved by up to 25%
between our runs (the transistor run at ss took 8.35 and 10.80 s/ns on 167d398 and 1f90561, whose
decks differ only in the operating point's node set).

| step (CPU s) | tt before | ss before | ff before | tt after | ss after | ff after |
|---|---|---|---|---|---|---|
| preset search on the loop deck, 7 to 9 runs of 4 ns | 310 | 307 | 431 | | | |
| preset search on the ring bench's deck, 7 or 8 runs | | | | 44 | 38 | 61 |
| one loop-deck tuning run of 4 ns | | | | 40 | 36 | 44 |
| preset run, 7 ns | 66 | 80 | 82 | 68 | 64 | 88 |
| start run | 64 | 79 | 106 | 58 | 54 | 50 |
| settling placement | 8 | 11 | 21 | 12 | 10 | 7 |
| settling run | 320 | 350 | 624 | 181 | 176 | 261 |
| transistor run | 499 | 511 | 678 | 484 | 438 | 472 |
| logic build | 17 | 21 | 20 | 25 | 21 | 17 |
| fit (model/fit.py) | 334 | 341 | 462 | | | |
| whole bench | 1620 | 1701 | 2426 | 912 | 838 | 1001 |

## What changed

- **Committed fit.** The model runs on model/fits/CORNER.json in place of a fit measured in the same
  run (300 to 462 CPU s). See below for what this costs and what guards it.
- **Search on the ring bench's deck.** The band search and bisection run on benches/ring.py's deck
  (ring, bias, samplers and buffers), as model/fit.py runs them, at 5 to 8 CPU s a run against about
  44 on the loop deck. That deck runs 8.3, 16.3 and 19.9 MHz faster than the loaded pll_core at the
  same vctrl (ss, tt, ff), so one 4 ns loop-deck run at the ring deck's vctrl measures the offset, a
  secant step on the ring deck's slope moves vctrl, and the preset run confirms it within 1 MHz.
  Kvco is the ring deck's slope either side of the preset, since the offset between the decks
  hardly moves over a few mV. It reads 2.067, 1.917 and 2.130 GHz/V at tt, ss and ff against 2.063,
  1.897 and 2.251 from the loop deck's points before, which at ff lowers spur_dbc by 0.5 dB.
- **One more secant step.** The preset run ended 0.94 MHz from 4.0 GHz at ff (band 10, 0.3504 V).
  The loop runs start one secant step further, without a further run. The offset left sets the
  settling run's undershoot: at ff 0.94 MHz gave -5.65 ps and a settled cycle of 23, against cycle 9
  on 7cc1555, whose preset was 0.02 MHz off.
- **Wake on a warm tick.** pll_ctrl took the wake's register write on reference edge 0, started the
  ring on edge 1 and enabled the pump on edge 2, so the start and transistor runs spent a reference
  cycle on a stopped ring. The write now takes one more warm tick (0.42 ns) after the wake input, so
  the ring starts on edge 0 and the pump on edge 1, and both runs are 4 ns shorter (transistor run
  48.8 to 44.8 ns). The start run's copy (wake_start.sv, which the relock bench shares unchanged) is
  clocked by the larger of the received reference and the warm ticks. A digital or gate there put
  its edges on the next time point, and the transistor run's first sample landed 1.00 ps from where
  the start run placed it (167d398); with the analog maximum it is 0.00, 0.00 and 0.22 ps at tt, ss
  and ff.
- **Settling run ended once settled.** ngspice writes the settling run's table at cycles 30, 33, and
  so on, up to 56, and the bench stops the run at the first table in which the run stays within a
  tenth of its 40 ps step from a cycle that leaves the 20-cycle lock window after it. The settled-share
  check and the way lock_err_ps is taken are unchanged. The window now holds the end of the undershoot, so
  lock_err_ps reads the undershoot's tail rather than the slow return after it (1.820 and 0.823 ps at
  tt and ff over cycles 36 to 55 before, 3.648 and 3.749 now). By the check it stays within 4 ps.
- **4 ps where 5 ps stops.** At ff the settling run stops at 5 ps 6.12 ns in, where dz_pfd's up_hold
  switches at 1.5e11 V/s, whichever solver (KLU or Sparse). A 30 ns copy of the deck ran at 4 ps in
  45.8 CPU s against 59.3 at 3 ps, so 4 ps now comes before 3 ps. The placement runs at ff stop at 5
  and 4 ps within 40 ps of the shunt release on some placements and not on others (rshunt 1e12 and
  1e16 stop, 1e14 runs, with no other change), so they keep 5, 3 and 2 ps, and a settling run whose
  placement needed a finer step skips only its 5 ps try.
- **Operating point.** The logic runs try the bias node set before the one with the ring guess. The
  ring guess failed at ff in the transistor run of 7cc1555 (20 CPU s lost), but the bias guess
  failed there on aa6053c, so at ff either can cost a second operating point.

## Committed fit

The choice was made on what each way costs. The fit measured in the same run took 300 to 462 CPU s;
the parts that the step model reads (the sampler's transfer, the pump and the tuning near the preset)
took about 190 CPU s of that at ss (file times in the fit's run folders on cc10047), still too much
with the transistor run at 438 to 531 s. The committed fit costs nothing in the run. What it costs is that the fit must be made on the design
that CI runs: `make model` writes it, and it must be run again after any change to a block the
model reads.

The bench checks the fit against its own runs before the loop runs, and a fit that disagrees stops
the model comparison with every disagreement named (step_mismatch_pct is then not printed, so
model_agreement fails), after every other figure:

| quantity | the bench's own figure | limit |
|---|---|---|
| corner, vdd, temperature, R and C spread, wire | signoff's environment | equal |
| N, pulse code | the bench's | equal |
| filter R, C1, C2 | loop_filter in the netlist at the corner's spreads | 1 ppm |
| band_used | the ring-deck search | equal |
| ring.vctrl | the ring-deck search | 0.1 mV |
| every searched point of the band in ring.tuning | the ring-deck search | 0.05 MHz |
| sampler.delay | the preset run | 0.5 ps |
| divider.delay | the preset run | 1 ps |
| ring.amplitude | the preset run | 1% |

The fit's search is the same code on the same deck, so on a fit of the present design its
band, vctrl and tuning points agree to the last digit. The delays and amplitude come from the fit's transfer run
at the ring deck's vctrl, 4 to 9 mV from the loop's preset. On the committed fits of d477368 they
agreed with the bench within 0.04 ps, 0.29 ps and 0.2% at every corner.

The check does not see gm_pump's transfer, the sampler's transfer away from its delay, dz_pfd, the
helper pump, the null comparator or the filter's leak. The model bench covers them: it measures the
whole fit on the block runs at every corner in CI and compares it with the committed fit of its
corner, every value to a part in a million except the fit's cost and origin, and fails naming each
difference (committed_fit_differences). A fit repeats to the last digit on the same netlist, so a
committed fit that CI passes is the fit of the block runs that CI makes at that corner. `make model`
sets BOXELDER_MODEL_REGENERATE, because it writes the run's fit over the committed one.

## Results

`BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml loop --corner C` on aa6053c, ss, then tt,
then ff, from the schematic, the model on the fits of d477368.

| figure | tt | ss | ff |
|---|---|---|---|
| lock_err_ps (settling run, last 20 of its cycles) | 3.648 | 3.298 | 3.749 |
| count_err (both runs) | 0 | 0 | 0 |
| spur_dbc (transistor run, last 8 of 10 cycles) | -59.48 | -60.65 | -56.49 |
| edge_spur_dbc (as above) | -56.05 | -61.57 | -54.94 |
| power_mw (as above) | 11.270 | 8.083 | 15.931 |
| step_mismatch_pct (10 cycles) | 2.75 | 5.77 | 3.12 |
| preset run's offset from 4.0 GHz (MHz) | 0.068 | -0.118 | -0.941 |
| settling run: settled cycle, cycles run, maximum step (ps) | 9, 30, 5 | 10, 30, 5 | 10, 30, 3 |
| transistor run: first pumped error (ps), first sample's offset from the start run (ps) | 17.78, 0.00 | 15.68, 0.00 | 20.21, 0.22 |
| transistor run corrects with the right sign | yes | yes | yes |
| bench CPU s | 912 | 838 | 1001 |

At ff the settling run stopped at 5 ps (6.12 ns) and at 4 ps (22 ps, just after the shunt release)
and ran at 3 ps, and the transistor run's operating point failed on the bias guess and converged on
the ring guess. The 4 ps run had passed on 1f90561 (332 CPU s for 45 cycles, when the preset was
still 0.94 MHz off). The transistor run's spur figures read the last 8 cycles of its step response,
so they move with how its step starts: spur_dbc at ss went from -74.21 dBc (cc10047) to -60.65 dBc,
still 25 dB inside its limit.
