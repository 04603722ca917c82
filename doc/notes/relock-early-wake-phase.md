# Early wake phase on the matching redesign

On the matching redesign the relock bench gives 9 cycles at ss and -40 C, where the first design
gave 8, and err_ps at 125 C reads 2.869 ps at ss and 9.785 ps at tt (a4d22ec), against 2.632 and
9.175 ps.
Each of these is set by the worst of the 16 wake phases, which is the early end of the sweep (the
bench's wake phase less an eighth of a period, 31.25 ps). The redesign wakes early, and the cause
lies in the circuit. The bench's wake run is long enough, and its end state stands for the settled
ring.

Every figure below is from the schematic, through
`BOXELDER_SPICE_PROCESSES=1 signoff sim -j 1 signoff/boxelder.toml relock --corner ss` on the
commit named. Wake phases are from the pump's zero-charge point, and a negative one lands early.

## Cycles and err_ps against the wake phase

The phase lines of the run on 1c99304 show how the worst phase sets both figures:

| ss at | wake phase (ps) | settled on edge | err (ps) |
|---|---|---|---|
| -40 C | -42.37 | 9 | 0.978 |
| -40 C | -38.20 | 8 | 0.875 |
| -40 C | -34.04 | 8 | 0.773 |
| 125 C | -43.44 | 12 | 2.869 |
| 125 C | -39.27 | 11 | 2.564 |
| 125 C | -35.11 | 10 | 2.270 |

At -40 C, 8 cycles need the early end no earlier than about -38 ps, so the bench's wake phase
must lie no earlier than about -7 ps. It lies at -11.12 ps. At 125 C err_ps grows by about 0.07 ps
for each ps of the worst phase. The first design's worst phases were +30.70 ps at -40 C and
+38.25 ps at 125 C (doc/relock.md on 4aa5944), so its wake phases lay 0.6 ps early and 7.0 ps late.

## Where the wake phase comes from

The wake run holds vctrl at the tuning search's lock voltage, which runs the ring below 4.0 GHz,
and the bench takes that offset out of the phase. The first-sample rule corrects the first pumped
sample by the ring's frequency before it. The end-sample rule, from which the model starts, corrects
the sample two reference periods later by the settled frequency, so it keeps the phase that the
ring loses while the buffer couplings recover.

| ss at | first pumped sample, uncorrected (ps) | first-sample rule (ps) | end-sample rule (ps) | first cycle against the last (ppm) |
|---|---|---|---|---|
| -40 C | -29.29 | -5.53 | -11.12 | -1364 |
| 25 C | -21.26 | 1.78 | -1.13 | -760 |
| 125 C | -20.62 | -11.76 | -12.19 | -185 |

At -40 C the first sample lands 5.5 ps early, and the couplings' recovery costs another 5.6 ps.
That is 1364 ppm over the 3.9 ns from ring_en to the first pumped sample (5.3 ps) and the second
cycle's 49 ppm over 4 ns (0.2 ps). At 125 C the recovery costs 0.4 ps, and the first sample itself
lands 11.8 ps early. At tt and 125 C the first-sample rule gives -31.34 ps (1a0e735).

## The wake run

- Length. On 90fee81, with the end sample five reference periods after the first pumped one
  (`BOXELDER_RELOCK_PART=wake ... --at temp=-40`), the ring ran 3.98094 GHz in the third reference
  cycle and 3.98088, 3.98086 and 3.98085 GHz in the next three. The phase the model starts from
  moved by -0.14 ps (8.78 ps from the isolation stage's crossing, against 8.92 ps on 1c99304). The
  run cost 170.8 CPU s where the usual one costs 90.
- End state. The correction to 4.0 GHz is 56.60 ps at -40 C, because the held vctrl runs the ring
  19.06 MHz slow. The ring ran 23 ppm slower after the third cycle than in it, which would change
  the correction by 0.3 ps.
- The block decks at a 4 ps step (6a4a57d) leave the cycles at ss as they were and err_ps within
  0.03 ps.

## Proposed fix

The wake phase is the delay from the reference edge to the ring's first crossing after ring_en
(the logic's output, ring_en's driver and the release of the forced state) against the delay to the
sampling instant (pll_core's input inverters and the sampler's clock buffer). On 1a0e735 it spans
-32.09 ps (tt, 125 C) to +11.18 ps (ff, -40 C) over every corner and temperature. Starting the ring
about 10 ps earlier against the sampling edge, with a faster ring_en path or an equal delay added to
the samplers' clock, would put that span at about -22 to +21 ps:

- At ss and -40 C the wake phase would be about -1 ps and the worst phase about -32 ps, later than
  the -34.04 ps phase above, which settled on edge 8.
- At ss and 125 C the worst phase would be about -33 ps, about 2.1 ps of err_ps.
- At tt and 125 C the worst phase would still be about -53 ps. That row also needs the loop gain at
  the bottom of band 0 (doc/notes/relock-hot-typical.md).
- At ff and -40 C the worst phase would move from 42 to about 52 ps late, where it takes 22 cycles
  now.

The 43 ps span itself comes from the start delay's temperature drift, about 30 ps from -40 to 125 C
at tt, which a fixed delay does not follow. The samplers' clock and the ring's start would have to
come from matched paths for that.

The start buffer in ring_vco makes the first part of this fix and shrinks the drift, and
doc/notes/relock-start-buffer.md gives its figures.
