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
| ring.band_used, ring.vctrl, ring.tuning, ring.kvco | the loop bench's preset search (Search in benches/loop.py), run on the ring bench's deck and started from the band ends' table | benches/ring.py's deck, 2.4 ns a point |
| ring.kvco_max | four more points at the preset plus and minus 25 and 50 mV | the same |
| ring.temp_coefficient | one run at the preset with a .temp line 30 K toward the middle of the range | the same |
| ring.bands | bands 0, 8, 16, 24 and 31 at both window ends, the rest interpolated | the same |
| sampler.transfer, null, slope | 16 reference edges 2 ring periods plus 1/16 period apart, so one period of offsets is covered | loop bench deck, vctrl forced, reference replaced |
| ring.amplitude, sampler.delay, divider.delay | the same transfer run: the ring's swing, the sampler clock after the first reference edge, the divider after the ring's crossings | the same |
| pump.transfer, gm, pulse, start | 15 held levels from -300 to 300 mV at code 2, then one edge at every code, in one run on a 2 ns reference | gm_pump with bias, sampler and filter (after benches/gm_pump.sp) |
| pfd.* | benches/dz_pfd.sp as it stands | dz_pfd with fll_pump |
| fll.current | up and down at the preset vctrl, from the bias block | fll_pump |
| null.threshold | eight held levels from -2 to 2 mV, alternating in sign, on a 2 ns reference | sampler and null_comparator (after benches/null_comparator.sp) |
| filter.leak, vmid | 10 us of standby with iso set, both pumps off and vctrl held at the preset | loop_filter, gm_pump, fll_pump, bias |

R, C1 and C2 are read from loop_filter in the netlist and scaled by the corner's spreads.

When the loop bench hands the fit its own search and preset run (both on the loop deck), the fit
takes ring.vctrl, ring.tuning, ring.amplitude and the delays from them. The Kvco points still run
on the ring bench's deck, with one more run at the preset, and move by the difference of the two
decks there, so the curve stays one curve.

The ring bench's deck leaves out the lane loads, the divider, the PFD and the pump, and costs
about 7 s of CPU a run against about 47 s for the loop deck. At tt it runs the ring 0.39 to 0.44 MHz
(about 100 ppm) faster than the loaded pll_core at band 8 and the same vctrl, and its Kvco over
the preset plus and minus 50 mV is within 0.05% of the loop deck's. The preset that the fit finds
therefore sits about 0.2 mV below the loop bench's, well inside the 1 MHz that the preset search
allows. These comparisons were made on the first ring. The ring resized for matching keeps
moving for about 15 ns after its start and settles 54 MHz below what a 1.9 ns run reads at tt
(doc/notes/budget-kick-charge.md), so its preset and tuning points carry that error, on either deck.

The gate in model/fit.py holds every ngspice run of the fit to the slots it is given (two unless
BOXELDER_PROCESSES says otherwise for the model bench). The band ends go first and the search runs
next, then the transfer and block decks. When the loop bench hands over its preset, the band ends go
last. The gate patches the loop bench's ngspice call, but it holds only runs whose folder lies
inside the fit's own folder, so a loop bench that imports the fit never queues its own runs behind
it. Every run is charged the CPU seconds of its own ngspice process, counted by its step, and the
model bench prints them (doc/notes/model-bench-share.md).

The loop bench's search measures bands 4 and 12 at the middle of the window to guess the band. The
fit guesses instead from the band ends it measures anyway, taking the band whose mean of the two
ends lies nearest the target, and then walks band by band as the loop bench does until two
adjacent bands bracket the target. Since the band frequencies rise with the code, only one adjacent
pair brackets the target, and the search ends on the same band and the same vctrl with one or two
runs fewer.

`benches/model.py --loop-gain` (signoff bench model_loop) measures only the search, the Kvco
points, the transfer and the pump, and prints pm_deg, bw_mhz and every code's bandwidth from
them. It saves no fit and gives no rj_ps, so it serves design work and no row.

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
- The model holds every band's tuning at its value at the window's ends (model/curves.sv), since
  the steering pairs are fully switched there. A loop driven past the window therefore loses the
  ring's reach, as the logic bench's drift and ramp cases need.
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

Model bench runs on this branch after main's ring, buffer and repairs (merge 03c2455, pulse
capacitors of a489d23), `BOXELDER_PROCESSES=1 signoff sim signoff/boxelder.toml model --corner X`,
one ngspice run at a time. Figures from the model fitted to schematic block runs. In these runs the
jitter budget stopped after the fit (its kicks were too small for the resized ring, doc/budget.md),
so the CPU seconds are the fit's own from fit.json.

| corner | band, vctrl | Kvco max (GHz/V) | ring amplitude (V) | held slope (mV/ps) | Gm (uS) | pulse (ps) | bw_mhz | pm_deg | fit CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 0.3536 V | 2.088 | 0.290 | 6.50 | 85.7 | 128.3 | 12.86 | 70.8 | 377 |
| ss | 3, 0.3742 V | 1.859 | 0.236 | 4.78 | 65.7 | 151.0 | 9.05 | 72.3 | 298 |
| ff | 9, 0.3956 V | 2.226 | 0.305 | 7.11 | 110.6 | 104.2 | 12.93 | 68.0 | 395 |

The held slope is the sampler's output against the sampling error, 0.89 of the ring's own slope at
tt, 0.81 at ss and 0.93 at ff (doc/notes/reset-code-bandwidth.md). It is fitted by a cubic through
the four or five transfer points within an eighth of a period of the null, and that fit moved by 1%
at tt and 3.5% at ss between two runs of one design whose samples fell a few ps apart
(doc/notes/model-bench-share.md).

At tt the ring runs 0.37% faster for each kelvin at fixed band and vctrl (4.00 GHz at 25 C, 4.44 GHz
at 55 C, both runs on the same deck with the bias block). The bare kit devices are slower hot, so
the bias block's tail current must rise faster with temperature than the devices slow down. We
have not separated the two. The ring bench's lower preset band at the hot slow corner (3 against 8
at tt) agrees in sign.

## Agreement with the transistor loop

The loop bench compares the model with its transistor run on the same phase step, and prints the
largest difference of the two responses over 40 reference cycles as step_mismatch_pct (each response
taken as a share of its own step, measure/step_response.py).

The bench runs the model on the corner's committed fit (model/fits, written by `make model`) and
runs no fit of its own. It first checks that fit against its own transistor runs: the band, vctrl
and tuning points of its search on the ring bench's deck, which the fit's search repeats run for
run, the preset run's sampler delay, divider delay and ring amplitude, and the filter's values in
the netlist. A fit that disagrees stops the model comparison with the reason, after every other
figure is printed (doc/notes/loop-bench-committed-fit.md). The model bench, which measures the whole
fit in CI, compares it with the committed one and fails on any difference, so the loop bench's
model is the fit of the block runs that CI makes at its corner. After the transistor run the model
runs model/tb/step_tb.sv on that fit (model/run.py).

Three things have to match before the responses can be compared.

- The quantity. The transistor run reads the phase error at the held point, the point of the
  isolation stage's slope whose value the sampler held. The model counts from the sampling
  instant, which lies a fixed skew after the held point. The held value is zero at sampler.null,
  so the skew is the null, and the bench takes the model's error less sampler.null (11.94 ps at tt,
  against the 11.09 ps skew the transistor run itself measures).
- The first pumped sample. pump_en reaches gm_pump through the bridge and a kit inverter about
  38 ps after the reference edge, after that edge's sample (28 ps) but before its pulse starts
  (42 ps). The sample on the edge that raises pump_en is therefore pumped in full, one cycle before
  the sample that the bench checks against its 20 ps target. In the model pump_en rises on the edge
  itself, so its first pumped sample is the same one. The comparison starts there in both runs,
  and the model's first sample is placed at that sample's error. The bench decides the sample from
  pump_en at the pulse start (pump.start after the sample) in the transistor run's table.
- The ring start and the cycle count. The ring leaves its forced state with one short cycle, so
  the bench fits a line through its crossings from 1 to 3 ns after ring_en and carries it back to
  the edge that started the ring (about 10.7 ps at tt). The model runs as many cycles as the
  transistor run has pumped samples.

| figure, tt | early run | final run |
|---|---|---|
| step_mismatch_pct | 3.43 | 3.43 |
| first pumped error, transistor and model (ps) | 21.14, 21.14 | 21.14, 21.14 |
| undershoot, transistor and model (share of the step) | -0.041, -0.069 | -0.041, -0.069 |
| fit CPU s, wall s (ngspice slots) | 466, 236 (2) | 532, 532 (1) |
| model run CPU s | 0.19 | 0.23 |
| settling and transistor runs CPU s, bench wall s | 369 and 1771, 2207 | 343 and 1636, 2024 |

The early run is `signoff sim signoff/boxelder.toml loop --corner tt` on the tree before this
comparison (schematic, its transistor run as in the README). Its model column is the model on a
fit that model/fit.py measured separately from that run's own preset with two slots, compared with
the saved table; pump_en was not saved in that run, so its rise was taken from the start run
(37.6 ps after the edge). The final run is the same command on this branch with
BOXELDER_PROCESSES=3, so the fit had one slot. Its transistor run repeated the early one to the
printed digit, and the fit ended about 20 minutes before it, so the fit added no wall time. That
run printed fit_wall_s = 1801, the time until the bench collected the fit; the bench now prints
the fit's own wall time from fit.json (532 s). Both compare the model fitted to schematic block
runs with the schematic.

The model corrects a little faster than the transistors over the first cycles (0.845 of the step
left after one cycle against 0.868) and undershoots further, so the largest difference falls near
cycle 4. Neither alignment above hides a disagreement. On the early run's data the model placed at
the bench's own first pumped sample, one cycle late, gives 3.54%, and the same without the
held-point conversion (the model's step then 6.3 ps from its lock point instead of 18.3 ps) gives
6.82%.
