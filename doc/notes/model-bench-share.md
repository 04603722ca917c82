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
  samplers, buffers), about 7 CPU s a run. At tt, band 8 and the same vctrl it runs 0.39 to 0.44
  MHz (100 ppm) faster than the loaded pll_core, and its Kvco over the preset plus and minus 50 mV
  is 1.7857 GHz/V against 1.7865 (0.05%). The temperature coefficient agrees within 0.02%.
- The preset run goes. Its three figures (ring amplitude, sampler and divider delays) come from
  the transfer run, which runs the same deck at the same vctrl.
- The transfer samples are two ring periods apart. The held curve at tt agrees with the
  four-period run within 0.8 mV of its 330 mV swing at every point.
- The pump and null comparator decks step their reference every 2 ns, and the pump deck takes one
  edge at every code in the same run. A 4 ns and a 2 ns version of the new pump deck gave the same
  Gm (85.727 and 85.724 uS at tt) and pulse widths within 0.03 ps.
- The jitter budget kicks the ring 16 times on ph0p and 4 times on ph0n, not 20 and 5. Thirteen
  kicks are enough for the six harmonics of its fit.

The bench prints the CPU and wall seconds of every step (cpu_s_fit_search, cpu_s_budget_kicks and
so on) and of the whole run (cpu_s, wall_s). A run is charged the CPU of its own ngspice process.
The ring bench's runs are charged what the fit's children used meanwhile, which is exact with one
ngspice slot (BOXELDER_PROCESSES=1) and approximate with more.

## Cost by step

`BOXELDER_PROCESSES=1 signoff sim signoff/boxelder.toml model --corner X`, schematic, one ngspice
run at a time, the machine shared with five other designers. Before is this branch with only the
accounting added (commit 43244d9), after is commit 3f11915 and its successors on the same design.
CPU seconds move by 10 to 30% with the machine's load: the ten band-end runs, which did not change,
took 71 s in the first tt run and 82 s in the second.

| step | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| search | 330 | 60 | 51 | FF_SEARCH |
| Kvco points (and preset run before) | 189 | 24 | 27 | FF_TUNING |
| temperature | 38 | 6 | 6 | FF_TEMP |
| sampler transfer | 197 | 96 | 92 | FF_TRANSFER |
| band ends | 71 | 82 | 89 | FF_BANDS |
| pump | 52 | 31 | 32 | FF_PUMP |
| dz_pfd | 53 | 60 | 52 | FF_PFD |
| null comparator | 15 | 8 | 7 | FF_NULL |
| filter leak, fll_pump | 1 | 1 | 1 | FF_LEAK |
| fit | 946 | 367 | 356 | FF_FIT |
| budget kicks | 156 | 204 (20 and 5 kicks) | 135 | FF_KICKS |
| budget held .noise | 59 | 71 | 65 | FF_HELD |
| whole bench | 1161 | 642 | 557 | FF_TOTAL |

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
4.7 ps elsewhere on each run. The same fit gave 3.35 and 3.56 mV/ps at ss on two earlier commits of
the same sampler. The slope is therefore known to about 4% at ss and 1% at tt, whichever spacing is
used. Gm moved because the ring stand-in of the pump deck now steps from one level to the next in
the track phase, as its comment always said, where it used to ramp over the whole cycle, so the
held points near zero sit elsewhere on the pump's curve. rj_ps moved with the preset, whose ring
noise at 1 MHz read 0.3 dB lower (-60.7 against -60.4 dBc/Hz); the estimate's own kick linearity
and symmetry figures move by as much between the two runs.
