# Model fit

The real-number model takes every number from a fit, one JSON object a corner (model/params.py
lists the keys and their units). model/fit.py makes the fit from transistor runs of the leaf blocks
at the corner, through signoff's header and netlist, and the model bench (benches/model.py,
signoff bench model) saves it as fit.json in its run folder and reports the sampled loop's phase
margin and bandwidth from it. `make model` runs the bench at tt, ss and ff (or CORNER=) and copies
each fit to model/fits/CORNER.json, which the logic's bench reads. Every figure of the bench comes
from the model fitted to schematic block runs, and the bench says so on its first line.

## What is measured

| key | run | deck |
|---|---|---|
| ring.band_used, ring.vctrl, ring.tuning, ring.kvco | preset search of benches/loop.py (Search), whole pll_core open loop with vctrl forced | loop bench deck, 4 ns a point |
| ring.kvco_max | four more points at the preset plus and minus 25 and 50 mV | the same |
| ring.amplitude, sampler.delay, divider.delay | confirm_point of benches/loop.py at the preset | the same, 7 ns |
| ring.temp_coefficient | one tuning run at the preset with a .temp line 30 K toward the middle of the range | the same, 4 ns |
| ring.bands | bands 0, 8, 16, 24 and 31 at both window ends, the rest interpolated | benches/ring.py's deck, 2.4 ns |
| sampler.transfer, null, slope | 16 reference edges 4 ring periods plus 1/16 period apart, so one period of offsets is covered | loop bench deck, reference replaced |
| pump.transfer, gm, pulse, start | 15 held levels from -300 to 300 mV at code 2, then every code | gm_pump with bias, sampler and filter (after benches/gm_pump.sp) |
| pfd.* | benches/dz_pfd.sp as it stands | dz_pfd with fll_pump |
| fll.current | up and down at the preset vctrl, from the bias block | fll_pump |
| null.threshold | eight held levels from -2 to 2 mV, alternating in sign | sampler and null_comparator (after benches/null_comparator.sp) |
| filter.leak, vmid | 10 us of standby with iso set, both pumps off and vctrl held at the preset | loop_filter, gm_pump, fll_pump, bias |

R, C1 and C2 are read from loop_filter in the netlist and scaled by the corner's spreads.

The search is the longest chain of runs, so a priority gate in model/fit.py gives its runs the
first of the two ngspice slots, the block decks the next and the band ends the last. A corner takes 730 to 770 CPU
seconds and 6.5 to 8 minutes of wall time with two slots (the results below). Most of it is the whole pll_core deck, about 75 ns of it over the
search, the tuning points, the transfer and the temperature run.

## Choices

- The loop's part of the window is the preset plus and minus 50 mV. In lock vctrl moves by a few
  mV over a phase step, and the relock droop over 10 us of standby is a few pA on 10 pF, well under
  that, so 50 mV covers the preset error of up to 1 MHz as well (0.6 mV at 1.8 GHz/V) with room.
- The bands are linear in tail current but not in frequency, so each band takes the parabola
  through its three nearest measured bands. ring.bands_measured lists the measured ones, which keep
  their own values.
- The sampler's error is the sampling edge (v(xcore.xsamp0.refd)) less the nearest rising zero
  crossing of the isolation stage's output, as in the loop bench, and the held value is read 50 ps
  after the edge. sampler.null is where the held value crosses zero. A transfer whose rising null
  lies more than a quarter period from the crossing is refused, since it means an inverted sense.
- The band ends run on the ring bench's deck (ring, samplers, buffers, no lane loads), which the
  ring bench found within 0.002% of the loaded ring.

## The sampled loop

The pump holds no current between samples. It steers gm times the held voltage into the filter for
one pulse of 130 to 190 ps, starting 14 ps after the sampling edge at tt, and then parks. The
delay of half a reference period in the first loop gain belongs to a zero-order hold, which this
pump is not, and it cost about 7.7 deg at 10.6 MHz. The continuous loop now takes the delay from the
sampling instant to the pulse's centre and no hold term.

The continuous loop still leaves out the aliased images of the loop gain. model/loop_gain.py
therefore also computes the exact sampled loop (discrete_margin): the filter and ring as a state
model, the pulse integrated exactly over one period, and the margin read on the unit circle. This
is the margin the bench reports as pm_deg. tests/test_model_bench.py checks it against a separate
sum over 8001 images of the continuous gain with the rectangular pulse, from the printed numbers
alone.

| account, tt fit | bandwidth (MHz) | phase margin (deg) |
|---|---|---|
| exact sampled loop (pm_deg, bw_mhz) | 10.70 | 71.0 |
| continuous, delay to the pulse's centre | 10.57 | 73.4 |
| continuous, half a period plus sampler delay plus half the pulse | 10.57 | 65.7 |

## Results

Model bench runs (signoff sim signoff/boxelder.toml model at each corner, fits in model/fits/),
figures from the model fitted to schematic block runs. The rows below were measured before the
bench ran the jitter budget, which now follows the fit in the same run and adds its own CPU seconds
(doc/budget.md).

| corner | band, vctrl | Kvco max (GHz/V) | held slope (mV/ps) | Gm (uS) | pulse (ps) | bw_mhz | pm_deg | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8, 0.3221 V | 1.808 | 4.97 | 86.7 | 158.5 | 10.70 | 71.0 | 727 | 385 |
| ss | 3, 0.2829 V | 1.769 | 3.56 | 66.1 | 186.1 | 7.97 | 72.4 | 752 | 493 |
| ff | 10, 0.3739 V | 1.836 | 5.09 | 112.8 | 128.3 | 9.73 | 66.6 | 763 | 401 |

The tt and ff rows are from make model CORNER=tt and CORNER=ff with the priority gate and the
early start of the transfer run, the ss row from signoff sim before the early start. A first tt
run without the gate gave the same margin (71.0 deg, 10.69 MHz) in 1017 CPU s and 678 s.

The held filter's leak at ss (496 pA into vctrl) comes from the fll_pump's source in standby
(doc/notes/standby-fll-pump-leak.md). It is in the ss fit as measured.

The held slope is the sampler's output against the sampling error, 0.83 of the ring's own slope at
tt (6.0 mV/ps), since the isolation stage's gain is below one.

At tt the ring runs 0.37% faster for each kelvin at fixed band and vctrl (4.00 GHz at 25 C, 4.44 GHz
at 55 C, both runs on the same deck with the bias block). The bare kit devices are slower hot, so
the bias block's tail current must rise faster with temperature than the devices slow down. We
have not separated the two. The ring bench's lower preset band at the hot slow corner (3 against 8
at tt) agrees in sign.
