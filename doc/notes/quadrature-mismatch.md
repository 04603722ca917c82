# Quadrature and duty under mismatch

The mismatch bench runs (`make mismatch CORNER=ss`, then tt and ff, seeds 1 to 20, schematic) missed
every row but duty_low at ff. At ss the worst spacing error was 14.39 deg (seed 12, ck90 to ck180)
against 3 deg, and the duty cycle ranged from 46.27% (seed 7, ck90) to 55.08% (seed 6, ck90) against
50 ± 2.5%. The spacing error had a sigma of 5.54 deg and the duty cycle 1.61%. Without mismatch the same deck gives
0.05 deg and 50.22%. At tt the figures were 10.84 deg and 47.47% to 52.96%, and at ff 10.66 deg
and 47.80% to 53.05%.

## Where it comes from

We ran the same bench at ss with mismatch on one group of devices at a time, six seeds (1 to 6) at the
preset band 3 and vctrl 0.3389 V (`signoff sim signoff/boxelder.toml mismatch --corner ss` with
BOXELDER_MISMATCH_BLOCKS naming the group, BOXELDER_SAMPLES=6 and BOXELDER_PRESET=3:0.3389). The
spacing error at the buffered clocks is taken from the clock edges, and the ring's own share from the
differential zero crossings of stages 0 and 2.

| mismatch on | devices | spacing sigma (deg) | worst (deg) | duty sigma (%) |
|---|---|---|---|---|
| every device | 857 | 5.54 | 14.39 | 1.61 |
| d2c_buffer input pair (Nin, 32 fins) | 16 | 2.02 | 4.90 | range 48.43 to 51.67 |
| d2c_buffer loads (Npd 6 fins, Npx 4 fins) | 32 | 2.54 | 5.30 | 0.66 |
| d2c_buffer squaring inverters (Nsn, Nsp, 4 fins) | 32 | 2.08 | 4.48 | 0.88 |
| d2c_buffer cross-coupled inverters (Nkn, Nkp, 2 fins) | 32 | 0.84 | 1.63 | 0.34 |
| d2c_buffer drivers (Ndn, Ndp, 8 fins) | 32 | 0.63 | 1.26 | 0.16 |
| ring_stage (main and sub pairs 96 fins, loads 48 and 34 fins) | 32 | 1.76 | 3.37 | 0.63 |
| ring_vco (tail mirrors, band DAC, fine steering) | 43 | 1.60 | 3.10 | 0.03 |
| bias | 11 | 0.04 | 0.06 | range 50.06 to 50.29 |

The buffers dominate, and no single group does. The input pairs alone give 2.0 deg of sigma, which is
above the 1.1 deg that a worst of 80 spacings within 3 deg allows. The architecture's budget assumed
a 6 mV/ps slope at the buffer input, but the ring's differential amplitude at ss is 0.195 V, which
gives 4.9 mV/ps at 4 GHz. The first-stage loads and the squaring inverters each add as much again,
because their offsets reach the output without the input pair's gain in front of them.

The ring's own pairs and loads give 1.76 deg, mostly at its zero crossings (1.36 deg there), and
0.63% of duty sigma, since an offset in the next stage moves both crossings of a stage in opposite
directions. The tail mirrors in ring_vco move each stage's current, and so its swing and common mode
as well as its delay. Only 0.61 deg of sigma shows at the ring's zero crossings, but 1.60 deg reaches the buffered
clocks, because the buffers turn a stage's swing into delay. With every device drawn, the zero
crossings of stages 0 and 2 alone have 2.12 deg of sigma.

Mismatch also moves the frequency at the fixed preset vctrl. Over the 20 samples it ranged from 3.01
to 4.73 GHz at ss, 2.29 to 5.44 GHz at tt and 1.58 to 6.33 GHz at ff (seed 6 is the slowest at
every corner). At ss the bias block alone gives 3.20 to 4.47 GHz over seeds 1 to 6 and ring_vco alone
3.81 to 4.19 GHz, so the ring current from the bias block sets most of the spread. The bias block
itself hardly moves the spacing (0.04 deg of sigma). The bench measures each sample at its own
frequency, as the preset search's open-loop deck runs it, which puts some samples far outside 3.5 to
4.75 GHz. A locked loop would move to another band and vctrl, where the stage currents and the swing
differ, so the figures at those samples are not those of 4.0 GHz.

## What would meet the rows

We did not resize the buffer, because no resize inside d2c_buffer.sp alone reaches the rows:

- The input pair would need about four times its fins (128) to bring its own share to 1 deg. Each
  ring node then carries about 96 more fins of gate, against about 200 now, which would cost the ring
  a large part of its range (an estimate, not simulated).
- The loads, squaring inverters and cross-coupled inverters would each need their offset, referred to
  the buffer input, cut by three or more, which means larger devices at the same current density and
  a proportionally larger tail current.

The ring needs a larger differential swing at ss (a larger slope at every buffer input cuts every
buffer share in proportion), stage pairs and loads with about three times their fins, and tail
mirrors that match better, with more fins and a longer length for a lower gm/ID. The bias block's
ring current sets the frequency spread, which the band search must cover. The specification's trim
loop acts on what is left after that, and the quadrature row is judged before it.

## After the buffer tail bias

The buffer tail was then biased from the bias block (doc/notes/d2c-tail-bias.md), which raised its
current at ss from 84 to 109 uA. The same bench (`make mismatch`, seeds 1 to 20, on the merged design
with the ring's four steering pairs) gave a worst spacing error of 23.56 deg at ss (seed 10) and 10.91 deg at tt (seed 16), and duty cycles
from 41.32% to 52.35% at ss and from 46.90% to 53.00% at tt. The spacing sigma was 7.36 deg at ss,
of which the buffers gave 6.60 and the ring 1.93, and 3.84 deg at tt (buffers 2.49, ring 2.09). At
ff the bench stopped at sample seed 12, whose operating point was not found
(doc/notes/mismatch-operating-point.md).

At ss the larger tail current pulls the first stage's output common mode down to about 0.29 V, below
the squaring inverters' threshold, so they switch off the middle of the swing. The nominal duty
cycle fell from 50.2% to 48.8%, and every offset behind the input pair now moves the edges about
three times as far. The buffers' share of the spacing sigma at ss grew from about 2 to 6.6 deg.
At tt, where the common mode moved little, the figures stayed close to those above. The
buffer's first stage needs its output common mode centred on the squaring inverters' threshold at
every corner, as well as larger devices behind the input pair, before the rows can be met.

## Retuned to 4.0 GHz

The bench used to run every sample at the nominal preset band and vctrl, where mismatch put the
samples of the first design anywhere from 1.58 to 6.33 GHz at ff. It now brings every sample to
4.0 GHz as the locked loop would run it, and judges it there.

- The nominal tuning curve is measured first, without mismatch, in the same run. Bands 4 and 12 are
  run at the middle of the control window (0.2 V to vdd - 0.2 V), the band nearest 4.0 GHz there is
  walked to as the band search would, and that preset band is run at five points over the window.
  A cubic spline through those points holds the curve to 3 MHz, where a quadratic through three
  points was 12 MHz off (first design at tt, seven single runs over the window). A band measured only at the middle takes the preset band's shape,
  scaled to its own middle.
- Every sample is first run at the nominal preset. Its frequency over the nominal curve's there is
  its ratio, and its band is the one whose middle, scaled by the ratio, lies nearest 4.0 GHz.
- A sample whose band moves is run again on that band, because the ratio does not carry across
  codes. With one sample ratio, three samples at tt (design before the redesign) missed by -66, +45
  and -86 MHz after moving two to four bands. The band DAC's own mismatch gives every code its own
  current error. A hand estimate from seed 1's drawn shifts, taking 10 /V of gm/ID for the DAC
  mirrors, puts -1.7% of its -1.66% miss on the bits that changed.
- The vctrl comes from the sample's ratio at its own point on its band where that point lies within
  40 MHz of the target, and otherwise from one more run and the line through its own two points.
  At ff on the first design the ratio of a point 2 to 8% off gave confirming runs up to 257 MHz
  off, because the sample's steering gain differs from the nominal one, while points within 1.5%
  gave 5 MHz or less.
- One confirming run then accepts the sample within 20 MHz of 4.0 GHz (0.5%), and the spacing and
  duty cycle are measured in that run. A sample that no band brings to 4.0 GHz inside the window,
  or whose confirming run misses 20 MHz, is printed as failed with its frequencies, and the bench
  exits non-zero after printing every other sample's figures, so signoff counts the rows as
  missed. The figures over the accepted samples are then printed under accepted_ names.

Every run starts as the loop deck does (balanced operating point, start state from 60 to 300 ps).
Spacing and duty cycle hold from 0.8 ns on, so every window starts there. A frequency run stops at
1.3 ns at a 2 ps maximum step (two periods at 4 GHz), and a confirming run at 1.6 ns at 1 ps (two
whole cycles of every clock). Both stop before the first reference edge at 2 ns. A sample with fewer
than two crossings in the frequency window is run again to 3.3 ns. The resized ring's frequency
still drifts over these windows, so one 8 ns nominal run at the preset measures each window's
offset from the settled frequency, and the targets carry it (doc/notes/mismatch-frequency-drift.md).

On the first design at ff (`BOXELDER_PROCESSES=1 signoff sim signoff/boxelder.toml mismatch --corner ff`
at commit 9d9a9af, schematic, start-state operating point and windows from 0.52 ns, no drift run) the
samples ran from 1.824 to 5.201 GHz at the preset, and 18 of 20 moved band. Seeds 6 and 19 (1.824
and 2.033 GHz) reach 4.0 GHz on no band. Of the other 18, 17 were accepted with confirming runs
within 14.1 MHz (12 within 3 MHz). Seed 9 alternated between bands 14, 16 and 13 until its runs ran
out, and its confirming run missed by 479 MHz. Band 14 gave 3.755 GHz at 0.3766 V and band 16 gave
4.446 GHz at 0.3838 V, so band 15 lay between them. A new band now takes the ratio interpolated
from the sample's own bands (own_band), which the unit tests cover and that run did not have. The run took 1383 CPU s: 76 frequency runs at
12.1 CPU s/ns and 19 confirming runs at 16.4 CPU s/ns.

## Retuned bench on the resized ring and coupled buffer

`BOXELDER_PROCESSES=1 make mismatch CORNER=ss` on the merge of main into this branch (commit d85a46e
with the notes after it, schematic, seeds 1 to 20) accepted every sample. The nominal preset is band
3 at 0.3866 V. The drift run settled at 3.9632 GHz with a time constant of 3.30 ns at the first
preset vctrl, and put the frequency window 36.52 MHz and the confirming window 30.55 MHz above the
settled frequency, so the confirming runs aim at 4.0306 GHz.

| figure | ss |
|---|---|
| samples at the preset (GHz) | 3.9886 to 4.1313 |
| samples that moved band, largest confirming error (MHz) | 10, 2.05 |
| quad_err_deg | 3.048 (seed 20, ck0 to ck90, -3.048), **misses 3** |
| spacing sigma, ring's share, buffers' share (deg) | 0.908, 0.622, 0.784 |
| duty_min_pct, duty_max_pct | 49.458 (seed 20, ck0), 50.777 (seed 14, ck90) |
| nominal spacing error (deg), duty cycle (%) | 0.246, 50.01 to 50.11 |
| runs and CPU s: frequency, drift, confirming | 42 runs, 650 s (11.91 s/ns); 1, 69 s (8.58 s/ns); 21, 603 s (17.95 s/ns) |
| CPU s, wall s (bench, one ngspice run at a time) | 1322, 1323 |

Half the samples moved from band 3 to band 4, because the walk had compared the short-window
middles with the settled 4.0 GHz while the predictions compare them with the drifted target. The
bench now chooses the preset band again against the drifted target after the drift run (commit
after this run), which saves those samples a frequency run.

The quadrature row misses by 0.048 deg, on one of 80 spacings, and the duty rows are met with 2 points
of margin. The spacing sigma of 0.908 deg is above the 0.77 deg of the matching budget. Each sample
(runs is the number of frequency runs after the first, and the error is against 4.0306 GHz):

| seed | band | vctrl (V) | GHz at the preset | runs | GHz confirmed | error (MHz) | spacing errors (deg) | duty (%) |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | 0.3761 | 4.0561 | 0 | 4.0306 | +0.09 | +0.07 +1.32 -1.49 +0.06 | 49.46 to 50.38 |
| 2 | 4 | 0.2966 | 4.0083 | 1 | 4.0310 | +0.49 | -0.03 +1.41 -1.57 +0.14 | 49.71 to 50.34 |
| 3 | 4 | 0.3146 | 3.9886 | 1 | 4.0314 | +0.84 | -1.30 +0.75 +1.00 -0.47 | 49.82 to 50.54 |
| 4 | 4 | 0.3106 | 3.9929 | 1 | 4.0311 | +0.60 | -0.64 +1.92 -0.82 -0.51 | 49.63 to 50.23 |
| 5 | 3 | 0.3625 | 4.0825 | 1 | 4.0310 | +0.46 | +0.65 -0.60 +0.75 -0.85 | 49.96 to 50.36 |
| 6 | 4 | 0.3065 | 3.9908 | 1 | 4.0316 | +1.09 | +0.70 -0.71 -0.03 +0.02 | 49.89 to 50.33 |
| 7 | 4 | 0.3079 | 3.9915 | 1 | 4.0316 | +1.03 | +1.43 -0.03 -0.01 -1.41 | 49.64 to 50.42 |
| 8 | 3 | 0.3676 | 4.0724 | 0 | 4.0308 | +0.25 | +0.04 +0.08 +0.14 -0.30 | 49.90 to 50.26 |
| 9 | 4 | 0.2872 | 4.0055 | 1 | 4.0321 | +1.58 | -0.01 +0.88 -0.54 -0.35 | 49.79 to 50.30 |
| 10 | 3 | 0.3375 | 4.1313 | 1 | 4.0312 | +0.64 | +0.34 +0.20 -0.36 -0.22 | 49.99 to 50.19 |
| 11 | 3 | 0.3610 | 4.0832 | 1 | 4.0314 | +0.82 | +0.65 -1.55 +0.58 +0.28 | 49.54 to 50.44 |
| 12 | 3 | 0.3691 | 4.0694 | 0 | 4.0310 | +0.40 | -0.25 -1.28 +1.10 +0.39 | 49.96 to 50.49 |
| 13 | 3 | 0.3573 | 4.0932 | 1 | 4.0310 | +0.46 | +0.44 -0.97 +1.42 -0.94 | 49.80 to 50.35 |
| 14 | 4 | 0.2922 | 4.0410 | 1 | 4.0312 | +0.67 | -1.52 +1.64 -0.53 +0.40 | 49.76 to 50.78 |
| 15 | 4 | 0.3072 | 4.0188 | 1 | 4.0320 | +1.44 | -0.28 -0.11 -0.26 +0.63 | 49.69 to 50.13 |
| 16 | 3 | 0.3578 | 4.0904 | 1 | 4.0310 | +0.45 | -0.66 +0.37 +0.45 -0.20 | 49.65 to 50.10 |
| 17 | 3 | 0.3659 | 4.0755 | 0 | 4.0326 | +2.05 | -0.52 -0.82 -0.53 +1.82 | 49.59 to 50.55 |
| 18 | 4 | 0.3122 | 3.9916 | 1 | 4.0317 | +1.14 | +0.36 +0.35 +0.80 -1.54 | 49.51 to 50.30 |
| 19 | 3 | 0.3752 | 4.0578 | 0 | 4.0310 | +0.40 | -0.93 -0.04 -0.17 +1.09 | 49.55 to 50.29 |
| 20 | 4 | 0.2949 | 4.0361 | 1 | 4.0318 | +1.23 | -3.05 +1.12 +1.10 +0.80 | 49.46 to 50.76 |

### Cost

The bench took 1322 CPU s against its share of 900 (15 CPU minutes), with its runs one at a time
while other benches shared the machine. A confirming run cost 28.7 CPU s (1.6 ns at 1 ps) and a
frequency run 15.5 CPU s (1.3 ns at 2 ps). The nominal curve took 7 frequency runs, the drift run
69 s, the nominal confirming run one, and the samples 35 frequency runs and 20 confirming runs. At tt on the first design, a
confirming run at a 2 ps step cost 14.5 against 22.3 CPU s and moved the spacing errors by at most
0.06 deg and the duty cycle by 0.02% (nominal and seeds 1 and 2, single runs), which would bring the
bench near 1000 CPU s. We kept 1 ps, because the quadrature row is missed by less than that.

### Shares by device group

`BOXELDER_PROCESSES=2 make mismatch-shares CORNER=ss` (commit after the ss run above, schematic,
seeds 1 to 6 for every group, preset band 4 at 0.2868 V) retuned every sample, each confirming run
within 1.21 MHz. It took 1955 CPU s and 1040 s of wall time, two ngspice runs at a time.

| mismatch on | devices | samples | spacing sigma (deg) | worst (deg) | duty sigma (%) | duty range (%) |
|---|---|---|---|---|---|---|
| d2c_buffer first stage | 32 | 6 | 0.40 | -0.79 | 0.15 | 49.79 to 50.32 |
| d2c_buffer differential stage | 48 | 6 | 0.47 | +1.14 | 0.19 | 49.76 to 50.42 |
| d2c_buffer squaring stage | 32 | 6 | 0.38 | -0.76 | 0.11 | 49.88 to 50.24 |
| d2c_buffer drivers | 16 | 6 | 0.21 | -0.47 | 0.05 | 49.94 to 50.16 |
| d2c_dummy | 80 | 6 | 0.14 | -0.21 | 0.03 | 50.03 to 50.11 |
| ring_stage | 32 | 6 | 0.34 | -0.79 | 0.11 | 49.86 to 50.28 |
| ring_vco | 49 | 6 | 0.19 | -0.44 | 0.03 | 50.02 to 50.11 |
| bias | 17 | 6 | 0.14 | -0.24 | 0.03 | 50.01 to 50.11 |

The buffer's four groups give 0.75 deg root sum square and the ring's stages and ring_vco 0.39, so
no single group dominates now, and the root sum square of all eight (0.87 deg) agrees with the 0.908
deg of the whole draw. The dummies and the bias block, which the plan budgets at 0.2 deg together,
give 0.20. The shares of six samples have a sampling error of about 15% of each sigma. tt and ff
were not run on this design.
