# Loop bandwidth of the reset pulse-width code

A part powers up with pulse-width code 2 and cannot tell its corner, so code 2 alone must hold the
unity-gain frequency within 9 to 13 MHz at tt, ss and ff by the model bench's figure (the exact
sampled loop on a fit measured at the corner). On the design before the ring and buffer resizing it
gave 10.70, 7.52 and 9.73 MHz, and ss fell below the window.

## The spread and its causes

Well above the filter's zero the crossing is close to

    f_c = S / (2 pi f_out) * Gm * tau / T_ref * R * Kvco

with S the held slope (the sampler's output against sampling error), Gm and tau the pump's
transconductance and pulse width, R the filter resistor and Kvco the largest tuning gain within
50 mV of the preset. Each factor at ss and ff as a share of its tt value, from the model bench's
fits on this branch (schematic, commit 3f11915's fit code, `BOXELDER_PROCESSES=1 signoff sim
signoff/boxelder.toml model --corner X`):

| factor | tt | ss | ff |
|---|---|---|---|
| ring amplitude at stage 0 (V) | 0.249 | 0.195 (0.78) | 0.269 (1.08) |
| held slope over the ring's own slope | 0.80 | 0.70 | 0.76 |
| S (mV/ps) | 5.02 | 3.44 (0.68) | 5.15 (1.03) |
| Gm (uS) | 85.7 | 65.8 (0.77) | 110.8 (1.29) |
| R (kohm) | 8.70 | 10.44 (1.20) | 6.96 (0.80) |
| tau at code 2 (ps) | 158.5 | 186.1 (1.17) | 128.3 (0.81) |
| Kvco (GHz/V) | 1.807 | 1.768 (0.98) | 1.835 (1.02) |
| product | 1 | 0.73 | 0.87 |
| bw_mhz at code 2 | 10.67 | 7.67 | 9.67 |

- The bias block's core runs near weak inversion, so Gm times R stays within 8% (0.92 at ss, 1.04
  at ff).
- The pulse is a ramp on ideal capacitors, so tau follows the capacitor spread (1.17 and 0.81).
- The held slope is the rest. At ss the ring's amplitude is 22% below tt's and the isolation stage
  passes 0.70 of the ring's slope against 0.80 at tt, so S falls to 0.68 of tt's.

The ss deficit is therefore the ring's swing at the slow, hot, low-supply corner, and the
isolation stage adds a little. The ring's resizing for matching raises that swing.

## The design after the ring and buffer resizing

The ring at fifteen times the first cut and the buffer with its linear first stage and its own
dummy (main at b0ec18e, merged into this branch as 03c2455) run a larger swing at every corner and
a larger Kvco. The loop-gain part of the model bench (`BOXELDER_PROCESSES=1 signoff sim
signoff/boxelder.toml model_loop --corner X` on 03c2455 with the first repair below, pulse
capacitors at 0.76, schematic) gave:

| figure | tt | ss | ff |
|---|---|---|---|
| ring amplitude (V) | 0.290 | 0.236 | 0.305 |
| S (mV/ps) | 6.50 | 4.78 | 7.11 |
| held slope over the ring's own slope | 0.89 | 0.81 | 0.93 |
| Kvco (GHz/V) | 2.088 | 1.859 | 2.226 |
| bw_mhz at code 2 | 12.78 | 8.99 | 12.85 |
| CPU s of the run | 209 | 189 | 203 |

Before that repair, on a scratch merge of the ring, buffer and repairs branches as they stood at
00:20 UTC (an earlier buffer), code 2 gave 15.49, 11.61 and 15.30 MHz, so tt and ff sat above 13 MHz
and tt above the specification's 15.

The spread from ss to the fastest corner is now 1.43, against 1.44 for the window. At ss the ring's
swing is 0.81 of tt's and Kvco 0.89 of tt's, and the isolation stage passes 0.81 of the ring's slope
against 0.89 at tt. The sampler's own deck (benches/sampler.sp, a 4 GHz sine of 0.25 V at 0.51 V,
run by hand with the corner's models) shows the same loss in the stage itself: iso_gain_slope is
0.896 at tt and 0.696 at ss, and hold_gain 0.818 and 0.641. At the slow, hot, low-supply corner the
diode loads leave the input pair little drain headroom, and its gain falls.

## Repair

The bandwidth is re-centred by the pulse widths. We scaled the ramp's four capacitors by 0.767 of
their first values (Cramp 1.69 fF, the code capacitors 2.53, 5.06 and 10.12 fF) in
analog/gm_pump.sp. Every code's width falls by the same share at every corner (0.76 of the
capacitors gave 127.4, 149.9 and 103.5 ps at code 2 at tt, ss and ff, 0.80 of the old widths, in the
fit's pump deck), and the crossing goes with the width to the power 0.98, so code 2's bandwidth
moves to the geometric middle of 9 and 13 MHz (10.8 MHz) over the spread. The steps between codes
keep their ratios.

This is the cheapest repair that holds the window, and it leaves the spread as it is, so the margin
is small. We tried two changes of gm_pump on its own deck to narrow it, and neither helped enough:
twice the input pair's fins moved Gm times R at ss from 0.920 to 0.934 of tt's, and twice the bias
diode's fins moved it to 0.933 while it halved the ramp current. A flatter isolation-stage gain
(more drain headroom for its input pair at ss) is the repair that the figures point to, and it was
not built.

## Result

`BOXELDER_PROCESSES=1 signoff sim signoff/boxelder.toml model --corner X` on this branch after the
merge (commit a489d23), exact sampled loop at the largest Kvco within 50 mV of the preset, model
fitted to schematic block runs:

| figure | tt | ss | ff |
|---|---|---|---|
| pulse width at code 2 (ps) | 128.3 | 151.0 | 104.2 |
| bw_mhz at code 2 | 12.86 | 9.05 | 12.93 |
| pm_deg at code 2 | 70.8 | 72.3 | 68.0 |
| bw_mhz at codes 1 and 3 | 9.51 and 17.00 | 6.85 and 12.27 | 9.59 and 16.62 |
| fit CPU s | 377 | 298 | 395 |

Code 2 holds 9 to 13 MHz at every corner and every phase margin is above 55 degrees, but only by
0.6% at ss and 0.5% at ff. That is smaller than the 1 to 4% by which the held slope's fit moves
between runs of one design, so the result does not yet settle C3. In these runs the jitter budget
stopped after the fit (doc/notes/budget-kick-charge.md), so the benches exited non-zero and signoff
recorded no row. What is left is a flatter isolation-stage gain at ss, which would give the spread
room inside the window. Note also that every figure here is taken at a preset read from the ring
bench's 1.9 ns runs, and the resized ring settles 54 MHz lower over about 15 ns
(doc/notes/budget-kick-charge.md), so Kvco and the held slope at the settled preset were not
measured.

## On the AC-coupled buffers

The same bench on the redesign with 18 fF couplings and 200 kohm feedback in the buffers (commit
5f4abc4, `BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml model --corner C`, model fitted to
schematic block runs) gives:

| figure | tt | ss | ff |
|---|---|---|---|
| ring amplitude (V) | 0.287 | 0.242 | 0.307 |
| S (mV/ps) | 6.36 | 5.04 | 5.30 |
| Gm (uS) | 85.7 | 65.7 | 110.6 |
| pulse width at code 2 (ps) | 128.3 | 151.0 | 104.2 |
| Kvco (GHz/V) | 2.133 | 1.937 | 2.368 |
| bw_mhz at code 2 | 12.848 | 9.900 | 10.374 |
| pm_deg at code 2 | 70.77 | 72.07 | 67.04 |
| bw_mhz at codes 1 and 3 | 9.499 and 16.983 | 7.484 and 13.412 | 7.759 and 13.270 |

Code 2 holds 9 to 13 MHz at every corner. The spread is now 1.30, since the held slope at ff fell to
5.30 mV/ps (7.11 on 03c2455). The ff transfer is steeper below its null than above it (8.2 mV/ps
from -15.7 to -4.6 ps, 5.0 mV/ps from 11.8 to 24.9 ps), and its null sits at 6.5 ps where tt's is at
12.4 ps, so the cubic at the null reads the flatter side.

tt is the corner with the least margin (1.2% below 13 MHz), about the held slope's run-to-run
scatter at tt. Centring the extremes on 10.82 MHz takes 0.959 of the bandwidth. A line through tt's
four pulse widths gives 31.4 ps plus 14.8 ps/fF of ramp capacitance, so code 2 would need 123.0 ps
and its capacitance 6.19 fF for 6.75, a factor 0.917 on all four capacitors (Cramp 1.55 fF, the
code capacitors 2.32, 4.64 and 9.28 fF). That would put code 2 near 12.3, 9.5 and 9.9 MHz at tt, ss
and ff, about 5% inside the window at either end. The capacitors were not changed.
