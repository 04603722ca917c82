# Loop bench on the ring with the kick start

The open-loop decks of the loop bench now start from the balanced operating point and kick the ring
with a 40 ps dip in ring_en. We checked the bench's windows against that start at ss and found two
things that the old 260 ps forced start did not show. Every figure here is from the schematic.

Runs:

- before: `BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml loop --corner ss` on 46e5c77
  (run folder loop_ss_base)
- after: the same command on 319e4f4
- the model bench, `signoff sim signoff/boxelder.toml model --corner ss` on 46e5c77, whose
  sampler_transfer run is a 10.5 ns open-loop loop deck

## The ring still runs fast after the kick

FIT_START (1.2 ns) still holds for the shape, since the ring has its full swing by about 0.5 ns.
The frequency does not. After the kick the ring runs fast and settles with a single time constant,
0.84 ns at ss in the loop deck. In the model bench's sampler_transfer run the ring read 10.0 MHz
fast at 1.27 ns, 4.0 MHz at 2.0 ns and 0.25 MHz at 4.0 ns against its frequency over 6 to 10.5 ns.

The search's 4 ns runs averaged 1.2 to 4 ns, so every point read 3.4 to 3.7 MHz fast (before run,
all seven tune runs). The search put the ring 1 MHz from the target in that window, and the preset
run's own settled frequency was 3.99692 GHz, 3.1 MHz below 4.0 GHz. The transistor run started from
that vctrl with a ring slower than the fitted model's, and a 3 MHz offset slips
3e6 / 4e9 x 4 ns = 3 ps of phase a reference cycle, which is large against the 20 ps step that
step_mismatch_pct compares.

Every open-loop frequency of the bench (search points and preset run) is now the settled one from
measure.ringfit.settled_frequency. It fits the rising crossings after FIT_START as
z_k = a + k T + c exp(-(z_k - z_0) / tau), linear in a, T and c for each tau of a grid from 0.1 to
2 ns, and keeps the tau with the least residual. On the before run's preset table the fit over 1.2
to 7 ns gives 3.99692 GHz, and the plain average over 4.5 to 7 ns gives 3.99703 GHz. On the
sampler_transfer table the fit over 1.2 to 4 ns gives 3.99251 GHz against 3.99263 GHz over 5 to
10.5 ns, where the plain average of 1.2 to 4 ns reads 3.99623 GHz.

With it the after run's preset lands 0.455 MHz below the target (settled), against a window
average 1.321 MHz above it. The bench prints both, the fitted time constant and excess, and the
correction of every search point (search_settle_mhz).

The ring bench's own 0.9 to 1.9 ns window reads 7 to 21 MHz fast at ss by the same fit (band runs
of the model bench run above). The fit's preset search, Kvco points and band ends use that deck.
The Kvco points are moved onto the loop bench's preset in the loop bench's fit, so the offset drops
out there. In the model bench it moves the preset vctrl by about 5 mV and Kvco hardly at all.

## band_sum after pll_ctrl's register writes

The before run stopped with "the first pumped sample ... is 36.5 ps from the crossing, not 20 ps".
The start run (tie-cell codes) and the transistor run (pll_ctrl) started their rings within 1 ps of
each other at 4.68 ns, but the transistor run's ring ran at 3.70 GHz at 6.3 ns, 3.84 at 9.4 ns,
3.93 at 14 ns and 4.00 GHz only from about 29 ns, with vctrl within 3 mV of the preset
(0.2900 to 0.2935 V). The start run's ring ran 4.0 GHz from its first cycles.

The operating point of a logic run is solved on pll_ctrl's reset outputs, band 0, and the wrapper
writes the preset band about 60 ps later. The 4 pF on band_sum, new on this ring, then charges
through the band diode for tens of ns. In the chip the band is written long before the wake, so
the logic runs now set band_sum's initial condition to the preset band's level, read from the
preset run's operating point (0.3656 V at ss, band 4). The start run and the transistor run then
start from the same ring bias.

## The start run on pll_ctrl

With band_sum set, the run on 319e4f4 still stopped with "the first pumped sample ... is 0.5 ps
from the crossing, not 20 ps". Both rings now started alike (136 and 240 ps for the first two
periods), but the transistor run's ring then ran 249.4 ps periods against 250.1 ps in the start run
and led it by 15 ps at 8.6 ns, with vctrl within 0.5 mV of the preset in both. The start run drives
its pins from a copy of the wake steps, with the codes and the other enables from tie cells, so
some node of the core that sees pll_ctrl's reset codes at the operating point still settles after
the writes. We have not found which.

A second error came on top. The start run's first pumped sample sat 58.9 ps before the crossing at
its clock edge, where the held value has bent toward the end of the slope and read -37.0 ps. The
linear part of the slope holds the point 17.1 to 17.6 ps ahead of the clock edge at ss, so the
shift taken from the held value fell about 5 ps short.

The start run now runs pll_ctrl itself with an even reference, so it matches the transistor run up
to the reference step, and a first held error beyond 30 ps is read from the clock edge less the
preset run's sampler skew.

## Result at ss

`BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml loop --corner ss` on 29df357 ran every step
and printed every figure, then exited 1 because the settling run stays outside a tenth of its step
until cycle 32, after its lock window opened at cycle 28.

| figure | ss |
|---|---|
| preset offset, settled (window average) | -0.455 MHz (+1.321) |
| lock_err_ps (settling run, last 20 of 48 cycles) | 4.446 |
| count_err | 0 |
| spur_dbc, edge_spur_dbc | -68.15, -64.05 |
| power_mw | 8.082 |
| transistor run: first error, last error | 15.61, -3.23 ps (right sign) |
| step_mismatch_pct (10 cycles) | 58.08 |

The settling run undershoots to -5.36 ps at cycle 18 and creeps back by about 0.1 ps a cycle
(-2.47 ps at cycle 47), so the lock figure reads that tail. The transistor run's error rises from
12.31 ps at its first pumped sample to 15.61 ps on the next before it falls, while the model falls
from the first cycle (10.18 ps), which sets the mismatch. Its ring still moves against the
model's after the wake at ss, and we have not found which node does it.

## Costs

| step | CPU s at ss, before (46e5c77) | after (29df357) |
|---|---|---|
| preset search | 272 | 345 |
| preset run | 198 | 281 |
| start run | 122 | 202 |
| settling placement | 13 | 22 |
| settling run | 280 | 489 |
| transistor run | 549 (stopped at its check) | 818 (15.48 CPU s/ns) |
| logic build | 15 | 23 |
| fit | not reached | 435 |
| whole bench | 1746 | 2617 |

The search and preset runs did not change between the two, so the rise of a third in their CPU
seconds comes from the machine's load (another loop bench ran beside it). The start run now
co-simulates pll_ctrl, which costs about 60% more than the copy. No cut was made. Cutting the
search's runs from 4 ns to 3 ns would save about 7 runs x 1 ns at about 9 CPU s/ns, and the settled
fit then moves by up to 0.49 MHz (the tune tables of both runs cut at 3 ns).
