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

The ring at fifteen times the first cut (with the buffer's new AC-coupled stage and its dummy) runs
a larger swing at every corner and a larger Kvco. Before the merge we ran the loop-gain part of the
model bench (`signoff sim signoff/boxelder.toml model_loop`) on a scratch merge of this branch with
the ring, buffer and repairs branches as they stood at 00:20 UTC (schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| ring amplitude (V) | 0.290 | 0.236 | 0.305 |
| S (mV/ps) | 6.38 | 5.02 | 6.80 |
| Kvco (GHz/V) | 2.081 | 1.856 | 2.247 |
| bw_mhz at code 2, old pulse widths | 15.49 | 11.61 | 15.30 |

The spread from ss to tt is 1.33, inside the 1.44 of the window, but every corner moved up by about
45% and tt and ff sat above 13 MHz (and tt above the specification's 15).

## Repair

We scaled the pulse-width ramp's four capacitors by 0.76 (Cramp 1.67 fF, the code capacitors 2.51,
5.02 and 10.04 fF) in analog/gm_pump.sp. Every code's width falls by the same share at every corner
(code 2: 127.4, 149.9 and 103.5 ps at tt, ss and ff, 0.80 of the old widths; fit's pump deck at
each corner), so code 2's bandwidth moves to the geometric middle of 9 and 13 MHz (10.8 MHz) over the
spread: the crossing goes with the pulse width to the power 0.98, so 0.80 of the width puts 15.49
and 11.61 MHz at 12.5 and 9.4 MHz. The steps between codes keep their ratios, so the trim range
of the register is unchanged in proportion.

This is the cheapest repair that holds the window, and it leaves the spread as it is. A ramp whose
current does not rise with temperature, or a Gm that tracks the ring's swing, would narrow the
spread, and neither was built. The margin left is about 4% at ss and at tt, about as large as the
scatter of the held slope's fit between runs at ss (doc/notes/model-bench-share.md).

## Result

RESULT_TABLE
