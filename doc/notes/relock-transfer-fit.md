# Sampler transfer in the relock bench

The relock bench gives the model the sampler transfer from its wake run, and the model interpolates
that table linearly. Near lock the loop gain is therefore the slope of the chord between the two
points on either side of the null. With stage 0's twelve transfer points and the two regular
samples, the points lay 18 to 21 ps apart, and the chord depended on where they happened to fall
against the null, which moves with the wake phase.

## Symptom

The same corner gave very different chords from run to run. From the fits of
`signoff sim signoff/boxelder.toml relock --corner C` on 1a0e735 (schematic), and of the ss and tt
runs of the same command on b7fff8f, e109e01 and on e109e01 with three fins in the start buffer's
first inverter, which moved only the ring's start:

| run | ss at -40, 25, 125 C (mV/ps) | tt at -40, 25, 125 C (mV/ps) |
|---|---|---|
| 1a0e735 | 5.35, 4.85, 4.35 | 5.98, 7.78, 3.52 |
| b7fff8f | 4.43, 4.97, 4.25 | |
| e109e01 | 4.05, 4.67, 4.48 | |
| e109e01, three fins | | 5.77, 5.70, 7.93 |

At tt and 125 C the chord was 3.52 mV/ps on 1a0e735 and 7.93 mV/ps with three fins, a factor of 2.3
in loop gain, because in the second run the end sample landed 3.2 ps from a transfer point. The committed model fits, measured
with sixteen points four ring periods apart, give 5.04 (ss, 125 C), 6.36 (tt, 25 C) and 5.30 mV/ps
(ff, -40 C). The relock figures follow the chord closely: at ss and -40 C a wake phase of -34 ps
gave 0.773 ps of err_ps with a 5.35 mV/ps chord (1a0e735) and 1.027 ps with 4.05 mV/ps (e109e01).

## Fix

- Stage 1's sampler is read as well. Each sampler's errors are taken against its own isolation
  stage's crossings, and stage 1 lags stage 0 by an eighth of a period (31.25 ps), which puts its
  points about halfway between stage 0's.
- The table kept in the fit is a least-squares sum of the first, third and fifth harmonics of the
  ring frequency through all 28 points, sampled at 48 even steps over a period. The held value
  repeats with the period and changes sign over half of it, so only odd harmonics appear.
- The bench prints the points' rms residual about that sum (sampler_fit_rms_mv) and fails above
  10 mV, where the points no longer make one smooth curve.

On the ss and -40 C wake run of 9966d6f the fit gives a slope at the null of 4.60, 4.53 and 4.64
mV/ps with harmonics up to the third, fifth and seventh, and the points lie 3.1 mV rms about it
(at most 13.7 mV, a stage 1 point 7 ps before the null). The chord through both stages' raw
points read 6.4 mV/ps there, and stage 0's alone 4.5 mV/ps.

The model bench's own transfer (model/fit.py measure_transfer) is not changed.
