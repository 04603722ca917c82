# Jitter budget stops on the resized ring

After the ring was resized for matching (stages and tails at fifteen times the first cut, long
mirrors), the model bench stopped in the jitter budget at tt and ss with "a kick's phase still
moves 21.3% (tt) and 10.9% (ss) of the largest step a cycle before the next kick", against a limit
of 5%. The fit before it had finished, so pm_deg and bw_mhz were printed, but the bench exited
non-zero and signoff counted no row. The settling and symmetry checks were later found to read
the crossing scatter and a kick plan that slipped over the cycle (doc/notes/budget-kick-placement.md).

## Small kicks

A kick of charge q moves the ring's phase by about Gamma q / q_max radians. On the first ring,
Gamma_rms was 0.26 and q_max 2.25 fC at tt, so the 0.05 fC kick moved the crossing by

    0.26 x 0.05 fC / 2.25 fC = 5.8 mrad, or 5.8e-3 / (2 pi) x 250 ps = 0.23 ps.

The resized ring's node is 211 fF with a 0.149 V swing, so q_max is 31.5 fC at tt, 14 times the old
one, and the same kick moves the crossing by about 0.02 ps. That is close to the scatter of a
crossing read from a trap run with a 2 ps step.

The budget alone on the tt fit of the model bench run (BOXELDER_FIT, `signoff sim
signoff/boxelder.toml budget --corner tt`, schematic) gave:

| kick charge, spacing | settle | linearity | symmetry | result |
|---|---|---|---|---|
| 0.05 fC, 4 cycles (model bench run) | 21.3% | | | stopped |
| 0.5 fC, 4 cycles | 5.7% | | | stopped |
| 0.5 fC, 6 cycles | 3.2% | 7.7% | 50.0% | stopped |

## The ring's frequency drifts for 15 ns

With the settling met, the symmetry check failed because the kicks did not land at the phases the
plan spreads over the cycle. The plan places them from the nominal 250 ps period, and the measured
phases of the main kicks fell by about 0.03 cycle from one kick to the next. The kick-free run of
the same deck (the ring bench's, band 7, vctrl 0.3536 V, tt) shows why:

| window (ns) | ring frequency (GHz) |
|---|---|
| 0.9 to 1.9 | 4.0012 |
| 1.0 to 5.0 | 3.9815 |
| 5.0 to 15.0 | 3.9513 |
| 15.0 to 25.0 | 3.9469 |
| 25.0 to 39.8 | 3.9469 |

The resized ring settles 54 MHz (1.35%) below the frequency that the ring bench's 1.9 ns runs read,
and the preset search of the fit reads those same short runs. The loop bench's 4 ns runs read it
early as well. A preset 54 MHz off is beyond what the sampling loop pulls in (it slipped cycles from
21 MHz). The drift comes from the ring's bias or tail network, whose time constant is several ns;
we have not found which node.

## What is left

- The ring's slow settling must be found, and either shortened or waited out in every run that reads
  a frequency (preset search, Kvco points, band ends).
- The budget should then place its kicks from the kick-free run's own crossings, not from the
  nominal period, and take a kick of a few percent of the node's q_max (about 0.5 fC).

## With the kick start

On the ring with the kick start (int20) the model bench took kicks of 0.5 fC at 4 cycles from
319e4f4 on. The kick-free run no longer drifts past a few ns, but the budget still stops on the
settling check, so rj_ps is not printed:

| corner | kick charge | settle | q_max | run |
|---|---|---|---|---|
| ss | 0.05 fC | 7.5% | 13.9 fC (113 fF, 0.123 V) | `signoff sim signoff/boxelder.toml model --corner ss` on 46e5c77 |
| tt | 0.5 fC | 5.5% | | `signoff sim signoff/boxelder.toml model --corner tt` on 319e4f4 |

At ss with 0.05 fC the crossing shifts moved by 1 to 3 fs from one cycle to the next after a kick,
both ways, against steps of 25 to 55 fs, which is the scatter of the 2 ps trap run and not a
settling. A spacing of 6 cycles gave 3.2% at tt before and would lengthen the three kick runs by
half. The model bench already takes 579 s (ss) and 635 s (tt) with the budget stopped after its kick
runs, so it cannot hold its 600 s share with the budget's noise runs added.
