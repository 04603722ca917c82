# Jitter budget kicks on the resized ring

On the ring sized for matching the jitter budget stopped after its kick runs, first on the settling
check (5.5% at tt and 7.5% at ss against 5%) and, once that passed by chance, on the symmetry check.
Neither was a property of the ring. Both came from the way the kick runs were read, and the limits
are unchanged.

## Settling check read the crossing scatter

The check takes the change of a kick's crossing shift over the last cycle before the next kick, as a
share of the largest step. The crossings were placed by linear interpolation between trap points
2 ps apart. The error of that is about h^2/8 x v''/v' at the crossing, and with h = 2 ps it moves
from one cycle to the next as the time points slide along the wave.

On the tt run of 1c99304 (`signoff sim signoff/boxelder.toml model --corner tt`, schematic) the
linear shifts after each kick changed by -20.4, +20.5, -19.6 and +19.0 fs over consecutive cycles,
alternating in sign, where the largest step of a 0.5 fC kick was 485 fs. That is 20.5 / 485 = 4.2%
of the largest step from scatter alone, and the check read 4.13% on this run and 5.5% on 319e4f4.

Read again on the cubic through the two samples either side (fine_crossings, as the mismatch bench
reads its clocks), the same saved runs give 1.81%, and the shift settles smoothly. Every kick
moves the first two crossings after it by about 98% of its step, the third by about 2% (8.7 fs of
485 fs on the largest) and the fourth by 0.2%. So the ring has a real tail that decays by about
eight times a cycle, well inside the four cycles between kicks, and no slow node of the tail gate
or band_sum enters the step.

## Symmetry check read a fit over half the cycle

The kicks were placed from the nominal 250 ps period. The resized ring at the tt preset settles to
251.054 ps, so every four-cycle slot slipped by 4 x 1.054 ps = 4.2 ps, or 0.0168 of a cycle. Over 24
slots that is 0.40 of a cycle against the plan, and the twenty main kicks fell between phases 0.591
and 0.159 (0.57 of a cycle). Six harmonics fitted over that stretch gave a Gamma_rms of 2.70, and
the complement's steps departed 131.9% from the fit half a cycle on.

The ring's period also still moves at the first kick. It reads 250.29 ps at 1.5 ns, 250.94 ps over 2
to 4 ns and 251.05 ps from about 6 ns on, recovering with about 0.8 ns (tt, kick-free run of the same
commit).

## Fix

- Crossings are read on the cubic (budget/isf.py, rising_zeros).
- The kick-free run goes first, and each kick is placed at its phase within the measured cycle it
  falls in, moved onto the 1 ps grid plus 0.37 ps. The two kicked runs follow in parallel. The
  free run has no kick source, so it no longer shares the kicked runs' breakpoints. Each kicked run
  takes its own only at its pulses, where it departs from the free run anyway, and the settled
  shifts above show no sign of them.
- A new check fails when the main kicks leave more than 0.1 of a cycle without a kick.
- The bias points for the held .noise runs come from the kick-free run's last whole cycle, where the
  period has settled, instead of the cycle before the first kick.

## Result

Schematic, kick charge 0.5 fC, four cycles apart. Each corner is the whole model bench
(`BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml model --corner C`) on commit 5f4abc4, which
holds the fix above.

| figure | tt | ss | ff |
|---|---|---|---|
| settle (%) | 1.75 | 0.46 | 2.70 |
| linearity (%) | 3.25 | 3.70 | 4.12 |
| symmetry (%) | 12.4 | 6.9 | 18.5 |
| largest phase gap (cycle) | 0.053 | 0.053 | 0.052 |
| Gamma_rms | 0.225 | 0.173 | 0.271 |
| q_max (fC) | 18.19 | 13.74 | 23.45 |
| ring L at 1 MHz (dBc/Hz) | -73.2 | -74.8 | -72.9 |
| rj_ps | 3.894 | 3.802 | 4.655 |

The ring's white noise is 99.5 to 99.7% of the jitter power at every corner, and 89 to 92% of it at
1 MHz still comes from shared devices (the bias core's Rring_core and Nring_pcore2, Nband_p, Nib,
Nout_ring). ff misses the 4 ps limit by 16%.

The symmetry at ff (18.5% against 20%) has the least margin of the checks. The complement's kicks
are only five, so one of them off the main fit by a few fs moves the figure by several percent.
