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
in loop gain, because in the second run the end sample landed 3.2 ps from a transfer point. The
committed model fits, measured with sixteen points four ring periods apart, give 5.04 (ss, 125 C), 6.36 (tt, 25 C) and 5.30 mV/ps
(ff, -40 C). The relock figures follow the chord closely: at ss and -40 C a wake phase of -34 ps
gave 0.773 ps of err_ps with a 5.35 mV/ps chord (1a0e735) and 1.027 ps with 4.05 mV/ps (e109e01).

## Fix

The table kept in the fit is a least-squares sum of the first, third and fifth harmonics of the
ring frequency through stage 0's 14 points, sampled at 48 even steps over a period. The held value
repeats with the period and changes sign over half of it, so only odd harmonics appear. The bench
prints the points' rms residual about that sum (sampler_fit_rms_mv) and fails above 10 mV, where
the points no longer make one smooth curve.

On the ss wake runs of ed97b56 the fit through stage 0's points gives a slope at the null of 4.32,
4.90 and 4.29 mV/ps at -40, 25 and 125 C, with the points 1.2, 1.2 and 5.4 mV rms about it. On the
-40 C run harmonics up to the third, fifth and seventh give 4.54, 4.32 and 4.17 mV/ps, with 2.3,
1.2 and 0.7 mV rms; the seventh leaves 14 points for 8 terms. In the final runs (doc/relock.md,
Results) the residual is 1.1 to 4.9 mV.

We also tried adding stage 1's sampler, which lags by an eighth of a period (31.25 ps) and so puts
its points between stage 0's, each read against its own isolation stage's crossings. On the same runs
and at tt and 25 C its points gave a null 0.8 ps earlier to 2.4 ps later than stage 0's and lay
3.2 to 10.3 mV rms about their own fit (at tt and 25 C one point near the null lay 38.5 mV off the
fit through both), so the sampler that feeds the pump is used alone.

The model bench's own transfer (model/fit.py measure_transfer) is not changed.
