# boxelder-quad

boxelder-quad is a sub-sampling PLL for the ASAP7 predictive 7 nm FinFET PDK. It turns a 250 MHz
reference into four quadrature clocks (CK0, CK90, CK180, CK270) from 3.5 to 4.75 GHz, with N from 14
to 19, for the lanes of a serial receiver. Its oscillator is a four-stage differential ring in which
every stage is also driven from the node two stages ahead, so each stage closes a fast three-stage loop
inside the slow four-stage one. A 5-bit band code sets the tail current of every stage, and the loop
filter steers a fixed share of that current into the sub-feedback tails for fine tuning.

The sampler holds the ring's own stage-0 waveform at each reference edge, and a transconductor pump
turns the held voltage into a current pulse of coded width, so no divider sits in the locked loop. A
TSPC divider and a dead-zone PFD with a small pump form a frequency-locked helper for acquisition. It
is a pre-layout design on predictive models, simulated in ngspice 45.

```
              +----------------------- FLL helper -----------------------+
              |                                                          |
 REF 250M --+-+--> dz_pfd <-- divider (TSPC, /N) <-- CK0 buffer output   |
            |        | up/dn, outside, outside_wide                      |
            |        v                                                   |
            |     fll_pump ------+                                       |
            |                    v                                       |
            +--> sampler --> gm_pump --> loop_filter --vctrl--> ring_vco +--> 4 x d2c_buffer --> CK0 CK90 CK180 CK270
                 (stage 0, copies                               band[4:0]     (each with its lane fanout)
                  on stages 1-3)
 bias (constant-gm beta multiplier): currents to every block, vmid
```

## Results

Every figure below is from the schematic (no block is drawn), at N = 16 (4.0 GHz) with the single
reset pulse-width code 2. The run that made each figure is named beside it. Figures not met are
marked, and each stands in signoff/pending with its reason. CI runs the same benches through
`signoff run` and prints every figure at every corner. Every figure is from the ring and clock buffers
sized for matching (doc/notes/matching-redesign.md), with the ring started through its own start
buffer (doc/notes/relock-start-buffer.md) and its current taken from its VGS reference
(doc/notes/ring-range-over-temperature.md), and from the clean-clone CI run of 1c8191d
(`bash .ci/run`, read-only shared/ beside it, empty HOME).
The range rows hold at -40, 25 and 125 C at every corner; the table gives the worst of the three.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| uncovered_mhz (0) | 0 | 0 | 0 | ring bench at -40, 25 and 125 C, CI on 1c8191d |
| f_low_ghz (at most 3.5) | 3.125 | 3.144 | 3.208 | ring bench, as above, highest of the three temperatures (125 C each) |
| f_high_ghz (at least 4.75) | 5.284 | 5.251 | 5.302 | ring bench, as above, lowest of the three (125 C each) |
| overlap_min (at least 0.3334) | 0.702 | 0.746 | 0.660 | ring bench, as above, least of the three (125 C each) |
| lock_err_ps (at most 5) | 3.345 | 3.839 | 3.524 | loop bench, settling run (last 20 of its cycles, ended once settled), CI on 1c8191d |
| count_err (0) | 0 | 0 | 0 | loop bench, both runs, same runs |
| spur_dbc (at most -35) | -58.17 | -59.01 | -62.01 | loop bench, transistor run, last 8 of its 10 cycles (still settling from its 20 ps step), same runs |
| edge_spur_dbc (at most -35) | -57.06 | -58.16 | -59.02 | loop bench, transistor run, as above |
| power_mw (at most 20, tt) | 11.709 | (8.244) | (16.418) | loop bench, transistor run, as above |
| quad_err_deg (at most 3, ss) | (2.162) | 2.218 | (2.014) | mismatch bench, 20 of 20 samples retuned at every corner, CI on 1c8191d |
| duty_min_pct (at least 47.5) | 49.391 | 49.223 | 49.370 | as above |
| duty_max_pct (at most 52.5) | 50.415 | 50.416 | 50.462 | as above |
| reset_unknown (0, tt) | 0 | | | logic bench, Icarus reset test of the RTL |
| pm_deg (at least 55) | 71.03 | 72.16 | 67.42 | model bench, CI on 1c8191d, model fitted to schematic block runs, exact sampled loop at the largest Kvco within 50 mV of the preset |
| bw_mhz (5 to 15) | 10.440 | 9.615 | 11.044 | model bench, as above, at reset code 2 |
| rj_ps (at most 4) | 3.342 | 3.729 | 3.152 | model bench, CI on 1c8191d: an estimate from impulse sensitivity and .noise of schematic block runs, shaped by the model's loop, with a scatter of about 6% from the samplers' reference edges (doc/notes/budget-kick-reference-edges.md); the reference's own noise is not in it. Before the ring's VGS reference CI on aa4e0b1 gave 4.305, 3.721 and 4.496 ps |
| step_mismatch_pct (at most 20) | 2.26 | 4.44 | 4.58 | loop bench (runs as for lock_err_ps), model on the committed fits, which the model bench in the same run found equal to its own (committed_fit_differences 0), against the transistor run's 20 ps step over its 10 cycles |
| relock cycles (at most 40) | 11, 11, 39 at -40, 25, 125 C | 8, 8, 11 | 32, 35, 59 at 125 C, **unmet** | relock bench, CI on 1c8191d, model with leakage, tuning and wake phase from the schematic; CI on aa4e0b1, before the ring's VGS reference, gave 12, 11, 39 at tt, 8, 8, 10 at ss and 30, 35, none at ff (no band reached 4.0 GHz at 125 C) |
| relock err_ps (at most 5) | 1.310, 1.599, 4.727 | 0.853, 1.119, 2.183 | 1.874, 2.922, 13.087 at 125 C, **unmet** | relock bench, as above; CI on aa4e0b1 gave 1.382, 1.681, 4.614 at tt, 0.895, 1.118, 2.248 at ss and 1.493, 2.666, none at ff |
| failures (0, tt) | 193, **unmet** | | | logic bench, CI on 1c8191d, model on the committed fits: the temperature ramp (R9) at every fit, and drift_out at every fit, whose 40 K step no longer takes the flatter ring out of its band's reach |
| flow rows | | | | not built, **pending** |

The ring bench also prints the tuning gain and the oscillation at the preset band. Kvco is taken
between neighbouring points of a 9-point sweep over the middle 80% of the control window (kvco_min,
kvco_max) and from end to end (kvco_mean). The preset for 4.0 GHz is found on that band with 5 ns runs
read after the ring's drift from its start, and the amplitude, slope and ring power are read in the
last of them (doc/notes/ring-start-drift.md). The bands' own runs are read from 0.9 to 1.9 ns, where
the ring still runs 0.2 to 0.9% fast. The first three columns are from the ring bench of the CI
run of 1c8191d, at each corner's own temperature. The last column is from the ring before its VGS
reference (`signoff sim signoff/boxelder.toml ring --corner ss --at wire=2` on 9b150fa), with every
wire load doubled, and has not been run on the present ring.

| figure | tt | ss | ff | ss, wire = 2, 9b150fa |
|---|---|---|---|---|
| preset band, vctrl | 15, 0.3539 V | 16, 0.3331 V | 12, 0.3759 V | 4, 0.3168 V |
| preset frequency, read from 4 to 5 ns (GHz) | 3.99995 | 3.99997 | 3.99998 | 3.99991 |
| short-window read at the preset against it (%) | +0.360 | +0.198 | +0.449 | +0.227 |
| kvco_min, kvco_mean, kvco_max (GHz/V) | 1.798, 2.020, 2.123 | 1.573, 1.814, 1.910 | 1.929, 2.120, 2.320 | 1.633, 1.836, 1.930 |
| largest departure from kvco_mean (%) | 11.0 | 13.3 | 9.46 | 11.0 |
| Kvco at the preset, between its neighbours in the sweep (GHz/V) | 2.083 | 1.907 | 2.117 | 1.908 |
| stage-0 amplitude (V), slope at the crossing (mV/ps) | 0.2886, 6.631 | 0.2385, 5.502 | 0.3047, 6.759 | 0.241, 5.55 |
| ring power at the preset (mW) | 5.200 | 3.745 | 6.508 | 3.846 |
| ring power, most of any band (mW) | 8.662 | 5.884 | 12.431 | 9.111 |
| fine range of the bands that reach the range (%) | 14.90 to 15.82 | 11.99 to 12.38 | 17.60 to 18.52 | 12.02 to 12.36 |
| band 0 bottom, band 31 top (GHz) | 1.870, 5.950 | 2.094, 5.474 | 1.949, 6.709 | 3.060, 7.828 |
| ring reference current (uA) | 308.5 | 217.6 | 421.6 | |
| uncovered_mhz at 0.88 and 1.12 of the ring current | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| uncovered_mhz, f_low_ghz, f_high_ghz, overlap_min | | | | 0, 3.266, 5.296, 0.524 |

The loop gain has one computation, model/loop_gain.py, on a fit measured at the corner. The model
bench prints every code's bandwidth and phase margin from its own fit, and benches/loop_margin.py
prints the same on a saved fit (doc/notes/reset-code-bandwidth.md).

benches/d2c_buffer.sp with a 4 GHz sine of 0.13 V at 0.51 V (its last case), the tail read at the
operating point; before is the tail gate at vdd:

| figure | tt | ss | ff |
|---|---|---|---|
| tail current (uA), before | 111.3, 124.2 | 109.5, 84.4 | 116.2, 179.7 |
| supply current (uA) | 168.7 | 164.3 | 187.1 |
| delay (ps), before | 36.8, 37.3 | 55.8, 50.5 | 29.2, 28.4 |
| duty over the five cases (%) | 50.29 to 50.71 | 48.95 to 49.91 | 50.84 to 51.27 |

The loop bench also prints what it found on the way (same runs, loop branch, before the divider's
retimed reset):

| figure | tt | ss | ff |
|---|---|---|---|
| settling run: start error against the 40 ps asked (ps) | +0.26 | -0.02 | -0.49 |
| settling run: cycle from which it stays within 4 ps | 9 | 12 | 23 |
| transistor run: first error, error 8 cycles on (ps) | 18.50, -0.26 | 18.20, 3.00 | 20.68, -0.36 |
| transistor run corrects with the right sign | yes | yes | yes |
| div after the centre of the dz_pfd windows (ps), transistor run | 243.5 | 7.1 | 243.7 |
| CPU s of the bench, wall s | 1667, 1153 | 1732, 1233 | 1908, 1301 |

div sat one output period after the window centre at tt and ff in these runs, because the divider
restarted on one CK0 edge or the next by corner. The divider now takes div_rst on a CK0 falling edge
(doc/notes/divider-reset-release-phase.md), and its bench lands the first grid edge on the same
edge at every corner and wire load; CI's loop bench prints where div now falls.

`make loop CORNER=tt N=16` runs the whole loop on transistors, pll_ctrl co-simulated, from the same
preset: the warm start and wake, then 60 cycles from 40 ps of phase error. On a clean clone of
commit 9625761 it locked. The ss and ff columns are from the last session's whole runs, which took
their codes from kit tie cells on the ring with two steering pairs and code 3; make corners has not
been run on the present design. The lock, count, spur and power figures are over the last 20 cycles:

| figure | tt | ss (earlier design) | ff (earlier design) |
|---|---|---|---|
| first error (ps) | 37.86 | 38.26 | 38.89 |
| lock_err_ps | 1.152 | 2.682 | 0.790 |
| count_err | 0 | 0 | 0 |
| spur_dbc | -70.28 | -72.02 | -77.51 |
| edge_spur_dbc | -63.23 | -64.54 | -66.60 |
| power_mw | 1.623 | 1.298 | 2.234 |
| lock_detect's flag, cycle it rose in | 1, 38 | | |
| div after the window centre (ps) | 247 | | |
| CPU s/ns, wall time | 9.7, 67 min (313 ns simulated, machine shared) | 6.84, 33 min | 7.54, 34 min |

doc/lock_tt.png shows vctrl and the phase error of the tt run against reference cycles, drawn by
`make lock-plot` from that run's table.

## The loop bench

The loop bench (benches/loop.py) runs at each corner in five steps.

1. Preset. Open-loop runs of the whole pll_core with vctrl forced pick the band whose frequency at
   mid-window is nearest N x 250 MHz, as the band search would, and then find vctrl by false position
   on the measured points until the ring is within 1 MHz of its target. Each frequency is the one the
   ring settles to after its start kick, fitted from its crossings
   (doc/notes/loop-bench-kick-start.md).
2. Fit. The preset run gives the stage-0 waveform as a Fourier series in the ring's phase, the ring's
   tuning as the measured points, the divider's delay after the ring crossing, and the sampler's delays.
3. Settling run. The same pll_core netlist with the ring, its buffers and the divider swapped for
   models fitted at the corner (every other block on transistors) starts from the preset with 40 ps of
   phase error and runs 56 reference cycles. Its start is placed by short runs until the first held
   point is within 0.5 ps of 40 ps, and the bench fails if the run starts more than 4 ps away
   (doc/notes/settling-start-placement.md) or has not settled within 4 ps when its last 20 cycles
   begin.
4. Transistor run. The whole pll_core and its sixteen lane loads, with pll_ctrl co-simulated
   through d_cosim and Verilator, start in lock at the preset with a 20 ps phase step and run ten
   reference cycles, as the specification's split pair asks. The count, spur_dbc, edge_spur_dbc,
   power_mw and the div position read its last 8 cycles, so sampler kickback on the real ring is in
   them. The loop is still settling from its step there, so the spur figures sit above those of a
   settled lock, and lock_detect, which needs 32 cycles, does not rise.
5. Model. model/fit.py measures every block at the corner from the same preset on one ngspice slot,
   and the model runs the transistor run's step on that fit. step_mismatch_pct is the largest
   difference of the two responses over the transistor run's 10 cycles, each as a share of its own
   step, with the model's error taken at the held point as the transistor run's is
   (doc/model_fit.md).

pll_ctrl sets every code and enable of the transistor run and of make loop. A small wrapper
(benches/cosim/loop_ctrl.sv) writes the registers (run with band_manual and standby, N, the preset
band and pulse code 2) and runs pll_ctrl's bias wait and its entry into standby on a burst of 16
clock edges that ends at 0.38 ns, before the first reference edge, while the analog side sits at its
operating point with the ring stopped (doc/notes/loop-cosim-start.md). pll_ctrl takes the wake on the
first reference edge and starts the ring on the next, releases the divider and dz_pfd, clears iso and
enables the gm pump, as after a real standby. Its outputs reach the pins through kit inverters, and
the analog outputs reach it through two kit inverters each. The wrapper sends the codes as their
difference from the written ones, so the operating point sees the preset codes as after a long
standby (doc/notes/loop-bench-wake-codes.md). Every reference edge after the one that starts the
ring is moved by one phase step, found by a short start run on a copy of the wake steps, so that
the sample on the edge that enables the pump, the first that the pump acts on, lands 20 ps
(transistor run) or 40 ps (make loop) after the locking crossing. The held reading bends away from
the null, so the transistor run's first error can land a few ps short of that, and the bench checks
the placement on the ring's own crossing instead, within 2 ps.

lock_err_ps is the settling run's, over its last 20 cycles: the specification's split pair takes
settling from the run with the fitted ring and divider, and ten transistor cycles started in lock
show the count and a correction of the right sign. The locked row's text still names the transistor
loop run, whose last error the bench prints as transistor_last_err_ps. count_err is the worse of the
two runs. The bench also prints whether the transistor run corrected with the right sign (a late held
point must lower vctrl), the phase error of every cycle of both runs, and the CPU and wall seconds of
every step.

The sampler phase error is read the way the detector sees it: the time from the upward zero crossing
of stage 0, as it reaches the switch through the isolation stage, to the point of that slope whose
value the sampler held. The sampler holds that point about 11 ps before the edge of its buffered
clock at tt (aperture delay and tracking lag), and the bench prints this skew on its own
(doc/notes/sampler-aperture-skew.md).

## The mismatch bench

The mismatch bench (benches/mismatch.py, `make mismatch CORNER=ss SEED=7`) runs the whole pll_core
open loop, with its sixteen lane loads, as the loop bench's preset search runs it, for 20 samples,
sample k with seed SEED + k (SEED is 1 unless set), a few ngspice runs at a time on one thread each.

The PDK has no mismatch models, so the bench draws a threshold shift (delvtrand) for every MOS device
of the deck, the kit cells' included, from a gaussian of sigma vt_sigma_2fin x sqrt(2/nfin). The draw
sits in each device line, so ngspice evaluates it once for every instance. A one-device run confirmed
that the ASAP7 model takes delvtrand as an instance parameter and that 30 mV moves the threshold by
30.0 mV (benches/delvtrand.sp, bench delvtrand, nmos_lvt and pmos_lvt with two fins read at 100 nA a
fin, at every corner). Positive values lower the threshold's magnitude. The bench checks that every
device has a value of its own and none is zero, that the shifts over their own sigma have a sigma
near 1, and that a sample's frequency run and its confirming run drew the same shifts.

Every sample is judged at 4.0 GHz, as the locked loop would run it (measure/retune.py). Every run
starts from the balanced operating point and the ring is kicked by a dip in ring_en at 40 to 80 ps,
as in the loop bench's open-loop deck, and no reference edge falls in any run.

1. The nominal curve is measured without mismatch in the same run: bands 4 and 12 at mid-window and
   a walk to the band whose middle lies nearest 4.0 GHz. One 6 ns nominal run there (the drift run)
   gives the settled frequency, the drift of the short windows and the clocks' start transient
   (doc/notes/mismatch-frequency-drift.md, doc/notes/mismatch-start-transient.md). The walk then
   continues against the short window's target, and five points over the preset band's window give
   the preset.
2. A sample's first run at the nominal preset (a frequency run, read from 0.5 to 1.1 ns at a 2.5 ps
   step) gives its frequency ratio to the nominal curve, and from that its band and vctrl.
3. A confirming run there (read from 1.0 to 2.0 ns, 2 ps step) must land within 20 MHz of 4.0 GHz
   plus that window's drift. A confirming run that misses becomes a point of the sample's own, and
   the sample is retuned from it and confirmed again, three runs at most. The spacing and duty
   figures come from the accepted run: from the rising edges of the four clocks at vdd/2, placed on
   a cubic through the samples either side, each adjacent pair's spacing error from 90 degrees,
   averaged over the window's whole cycles, and every clock's duty cycle. Each figure is taken less
   the nominal's own start transient, the drift run's difference between the confirming window and
   4 to 6 ns.

Every run writes its node voltages at 2 ps, and later runs on the same band start their operating
point from the nearest of them, which saves the gmin stepping that every run needed at ff
(doc/notes/mismatch-bench-cost.md).

The correction removes the part of the start transient that every sample shares. Each sample's own
buffers add a part that decays over several ns: at ss four samples read within 0.33 deg and 0.09%
of their own figures at 5 to 8 ns (doc/notes/mismatch-start-transient.md).

The bench prints every sample's seed, band, vctrl, frequency error, missed confirming runs and
figures, then the worst absolute spacing error (quad_err_deg) with its seed and pair, the lowest and
highest duty cycle with theirs, the same three without the correction, the sigma of the spacing
error and the ring's share of it (from the zero crossings of stages 0 and 2), the nominal figures
and the drift run's settled ones, and its CPU and wall seconds by kind of run. A sample that no band
brings to 4.0 GHz, whose confirming runs all miss 20 MHz, or whose operating point is not found is
printed as FAILED with its reason, never dropped, and the bench then exits 1, so signoff counts the
rows as not measured. BOXELDER_MISMATCH_BLOCKS limits the draw to named subcircuits or device-name
prefixes (d2c_buffer.nin), and BOXELDER_SAMPLES shortens such exploratory runs.
`make mismatch-shares CORNER=ss` runs six samples with mismatch on one device group at a time (the
groups are in measure/shares.py) and writes the table of each group's spacing sigma, worst spacing
and duty sigma into the bench's run folder.

On the ring and buffers sized for matching, with the kicked start, every sample at every corner was
retuned and accepted (`BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml mismatch --corner C`,
seeds 1 to 20, schematic, on cfabeeb at ss and ff and 5f25f0b at tt, which differs only in the
operating points of samples that the nominal one does not serve):

| figure | tt | ss | ff |
|---|---|---|---|
| preset band, vctrl | 7, 0.3793 V | 4, 0.2918 V | 10, 0.3519 V |
| nominal spacing error (deg), duty cycle (%) | 0.055, 49.934 to 49.955 | 0.071, 49.885 to 49.920 | 0.095, 49.915 to 49.943 |
| sample frequencies at the preset (GHz) | 3.965 to 4.178 | 3.976 to 4.097 | 3.926 to 4.265 |
| band moves, missed confirming runs, largest retune error | 7, 3, 19.07 MHz | 10, 0, 18.30 MHz | 9, 0, 17.45 MHz |
| spacing error sigma at the clocks and at the ring's zero crossings (deg) | 0.605, 0.691 | 0.695, 0.631 | 0.589, 0.811 |
| worst spacing error (deg) | -1.919, seed 20, ck0 to ck90 | -2.219, seed 20, ck0 to ck90 | -1.648, seed 20, ck0 to ck90 |
| lowest duty cycle (%) | 49.451, seed 20, ck0 | 49.370, seed 20, ck0 | 49.432, seed 20, ck0 |
| highest duty cycle (%) | 50.408, seed 14, ck90 | 50.433, seed 14, ck90 | 50.389, seed 14, ck90 |
| the same three without the correction | 2.042, 49.527, 50.548 | 2.374, 49.409, 50.560 | 1.669, 49.457, 50.484 |
| CPU s (frequency, drift, confirming runs) | 1059 (380, 70, 608) | 745 (267, 58, 419) | 801 (328, 53, 421) |

The tt run shared a loaded machine and read 7.2 ms a Newton iteration against 5.8 and 5.3 at ss and
ff. A second run of the same commit gave the same figures in 901 CPU s, and about 850 CPU s at the ss
rate (doc/notes/mismatch-bench-cost.md).

The first design's figures, each sample at its own frequency before the retune, were 10.84, 14.39
and 10.66 deg at tt, ss and ff, and duty cycles from 46.27 to 55.08% (doc/notes/quadrature-mismatch.md).

## Run time

Simulation cost is given in CPU seconds, one ngspice thread a run, since wall times move with
whatever else the machine runs, and every bench prints its own CPU and wall seconds. CI must also
land from a 2-core machine, where its 120 minutes allow about 200 CPU minutes in all, so each bench
holds a share a corner. The clean-clone CI run of 131c45d took 69.7 minutes and 395 CPU minutes of
user time.

`bash .ci/run` on a clean clone of 1c8191d (read-only shared/ beside it, empty HOME, 8 cores,
nothing else running) passed with SIGNOFF OPEN, 18 of 25 specification items passed, in 26.7
minutes and 162.1 CPU minutes of user time (0.7 of system), within the 200 CPU minutes that a
2-core machine allows. Its benches printed these CPU seconds, against each bench's share. The ring
bench runs at -40, 25 and 125 C at every corner, since the range rows bind at all three.

| bench | share (CPU s a corner) | tt | ss | ff | three corners | cd843e7, three corners |
|---|---|---|---|---|---|---|
| ring (-40, 25, 125 C) | 480 | 227, 313, 159 | 232, 201, 365 | 447, 173, 123 | 2240 | 1292 (own temperature only) |
| mismatch | 900 | 539 | 516 | 634 | 1689 | 2579 |
| trim | 480 | not built | | | | |
| model | 600 | 455 | 435 | 515 | 1405 | 1851 |
| relock (-40, 25, 125 C) | 300 | 187.6, 165.1, 158.4 | 182.3, 171.1, 164.1 | 212.5, 167.3, 159.4 | 1568 | 1759 and a stopped run |
| loop | 1080 | 706 | 694 | 887 | 2287 | 3034 |
| logic (no corner) | | | | | 504.4 | 503.9 |

`bash .ci/run` on a clean clone of cd843e7 (read-only shared/ beside it, empty HOME, 8 cores, nothing
else running) passed with SIGNOFF OPEN in 29.7 minutes and 185.3 CPU minutes of user time. .ci/run
sets one ngspice process a bench (BOXELDER_PROCESSES=1, BOXELDER_SPICE_PROCESSES=1), since signoff
already runs the benches side by side: with more ngspice processes than cores, each simulating
bench cost 19 to 23% more CPU seconds for the same work (aa4e0b1, 221.5 CPU minutes).

Earlier clean-clone runs: a24b543 34.2 minutes and 228.7 CPU minutes (the loop bench alone 5186 CPU
s), 8bbf3ca 37.3 and 245.2, f4843ef (first design) 43.6 and 271.5, 4aa5944 37.0 and 251.

Since a24b543 the ring and mismatch decks save only the vectors they write, and the ring bench finds
every operating point by source stepping, which moves no figure beyond its sixth digit (doc/notes/ring-bench-cost.md,
doc/notes/mismatch-bench-cost.md). Both benches print their solver iterations by kind of run.

The loop bench took 912, 838 and 1001 CPU s at tt, ss and ff (signoff sim on aa6053c, one corner at
a time on a shared machine). By step at ff: transistor run 472 CPU s (44.7 ns at 2 ps, 10.55 CPU s
per ns), settling run 261 (30 cycles at 3 ps, ended once settled), preset run 88, the search on the
ring bench's deck 61, the loop-deck tuning run 44, start run 50. The bench runs the model on the
committed fit (model/fits) and measures none of its own, so `make model` must be run after a change
to a block that the model reads. The transistor deck still needs a 2 ps maximum step, because trap
stops with "timestep too small" at 3 ps and above (doc/notes/kit-gate-current-step.md). What
changed and what the committed fit's check guards is in doc/notes/loop-bench-committed-fit.md.

## Using it

Two commands serve a user:

| command | what it does |
|---|---|
| `make loop CORNER=tt N=16` | the whole loop on transistors at one corner (tt, ss or ff) and ratio (14 to 19), with pll_ctrl co-simulated, through `signoff sim`: the preset search, a short start run, then the warm start and wake and 60 reference cycles from 40 ps of phase error. It prints the preset, lock_err_ps, count_err, spur_dbc, edge_spur_dbc, power_mw, lock_detect's flag and the cycle it rose in, the div position in the dz_pfd windows, the cost in CPU s/ns and the wall time. It took 67 minutes at tt on a shared machine |
| `make corners` | make loop at ss, then at ff |
| `make model CORNER=tt` | the model bench at one corner (all three without CORNER) through `signoff sim`: measures every block on transistors at the corner into a fit (model/fit.py, doc/model_fit.md), prints pm_deg and bw_mhz with every number the formula takes and every pulse code's bandwidth, runs the jitter budget on that fit and prints rj_ps with each source's share (doc/budget.md), and copies the fit to model/fits/CORNER.json, which the logic and loop benches read. The loop bench fails its model comparison on a fit made before a change to the ring, its buffers, the sampler, the divider or the filter, so run it after such a change. About 10 minutes and 560 to 640 CPU s a corner |
| `make budget CORNER=tt` | the model bench at one corner, then doc/phase_noise_CORNER.png (phase noise by source, an estimate) from its run folder |
| `make relock CORNER=ss` | the relock bench at one corner at -40, 25 and 125 C, one run at a time: leakage into the held filter, the kick on vctrl at wake, tuning and the wake phase on transistors, then 16 wake phases in the model (doc/relock.md). About 4 minutes and 220 to 280 CPU s a temperature |
| `make mismatch CORNER=ss SEED=7` | the mismatch bench at one corner: the nominal curve, then 20 seeded samples from seed SEED, each retuned to 4.0 GHz and confirmed within 20 MHz. It prints every sample's band, vctrl and frequency error, quad_err_deg, duty_min_pct and duty_max_pct with the sample and the pair or clock of each, the spread, the nominal figures, CPU seconds by kind of run and wall time. It takes 7 to 13 minutes with BOXELDER_PROCESSES=2 |
| `make mismatch-shares CORNER=ss` | the mismatch bench with mismatch on one device group at a time, six retuned samples each, and the table of each group's share |
| `make test` | the README's test command: the unit tests, lint (Verilator and Icarus) and synthesis (Yosys) of the logic, then `signoff run signoff/boxelder.toml` whole, and the pending list in full after its verdict |

`make ring CORNER=ss` runs the tuning bench alone, `benches/loop_margin.py FIT` prints every pulse code's bandwidth on a saved fit, and `make lock-plot` draws doc/lock_tt.png from the
last `make loop CORNER=tt` run.

The project needs the sign-off tool `signoff`, which is installed on the machine and judges every
figure against the locked limits in signoff/boxelder.limits.toml. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
`make test` prints in full. It also needs ngspice 45 with OSDI, the ASAP7 PDK under $PDK_ROOT, and
Python 3 with numpy, pytest and matplotlib (requirements.txt). The logic needs Verilator, Icarus
Verilog and Yosys with read_slang, and the ASAP7 Liberty files of the stock flow under $FLOW_HOME. `.ci/run` installs the packages and
runs `make test`.

## Blocks

Every analog block is one hand-written SPICE subcircuit in analog/, with the reason for each size
beside its device. Resistors and capacitors are ideal, scaled by the corner's r_spread and c_spread.
Every local net carries 0.15 fF and every phase line 2 fF, both times the corner's wire factor.

| block | ports | function |
|---|---|---|
| ring_stage | vdd vss inp inn subp subn outp outn tail_main tail_sub | main pair from the previous stage, sub pair from the node two stages ahead, shared loads |
| ring_vco | vdd vss band4..band0 vctrl ring_en ib ph0p ph0n .. ph3p ph3n | four stages, band DAC on every tail, vctrl steering a share of the band current into the sub tails through four pairs with spread taps, forced start state while ring_en is low |
| bias | vdd vss ib_ring ib_samp0..3 ib_pump ib_fll vmid vbn_buf | constant-gm beta multiplier with start-up for every block but the ring, whose current is the VGS of an NMOS over a resistor (it falls hot, since the ring runs faster hot), vmid at vdd/2, vbn_buf the gate of every buffer tail (an NMOS diode fed from the core) |
| d2c_buffer | vdd vss inp inn out vbn | differential to CMOS, 32-fin input pair, tail mirrored from vbn_buf; four used, four dummies on stages 1 and 3 |
| sampler | vdd vss ref inp inn ib holdp holdn | isolation stage and track-and-hold, held at the reference rising edge, with a ballast capacitor so the ring's load is the same in track and hold; one on every stage |
| null_comparator | vdd vss clk inp inn q | StrongARM and latch on the stage-2 copy's sample, high at the stable lock point |
| gm_pump | vdd vss ref holdp holdn pulse2..0 pump_en ib iout | transconductor, current pulse of coded width after each sample |
| divider | vdd vss clk divn4..divn0 div_rst div | TSPC 4/5 prescaler and swallow counter, N from 14 to 19 |
| dz_pfd | vdd vss ref div rst up dn outside outside_wide | tri-state PFD on hand-written static flip-flops with a delayed reset, reference path delayed by a copy of the buffer and divider delay, dead zone and two windows |
| fll_pump | vdd vss up dn fll_en ib iout | 3 uA helper pump |
| loop_filter | vdd vss iout vctrl iso preset vmid | 8.7 kohm and 10 pF in series, 0.2 pF, iso switch on the pump side, preset switch to vmid |
| lane_load | vss vdd a y | one lane's clock input, the devices of the kit INVx4 with its extracted capacitance lumped; sixteen load the four clocks in the benches |
| pll_core | all of the above | the whole analog loop with its phase lines, dummy loads and reference buffer |

## Benches

| bench | file | what it measures |
|---|---|---|
| ring | benches/ring.py | every band that reaches 3.5 to 4.75 GHz at both ends of the control window, and one end of the band beyond each end of the range, ring with its buffers and samplers; uncovered_mhz, f_low_ghz, f_high_ghz, overlap_min; coverage again at 0.88 and 1.12 of the ring current on every second or third band; a 9-point sweep of the band nearest 4.0 GHz over the middle 80% of the window (kvco_min, kvco_mean, kvco_max); the preset for 4.0 GHz from 5 ns runs within 1 MHz, with Kvco, stage-0 amplitude, slope and ring power there (61 to 88 runs at the corner's own temperature); at the other two of -40, 25 and 125 C the band sweep alone (29 to 45 runs), since the range rows bind at all three |
| loop | benches/loop.py | preset search on the ring bench's deck moved onto the loop deck, then the split pair of runs with pll_ctrl co-simulated in the transistor run, and the model on the same step from the committed fit, checked against the bench's own runs; the loop rows and model_agreement at every corner in CI |
| loop_full | benches/loop.py --whole | the same preset, then the whole loop on transistors with pll_ctrl co-simulated for 60 cycles (make loop; not run in CI) |
| mismatch | benches/mismatch.py | 20 seeded samples of the open-loop pll_core at the preset for 4.0 GHz with delvtrand on every device; quad_err_deg, duty_min_pct, duty_max_pct |
| loop_behavioural | benches/loop_behavioural.sp | the same loop on behavioural blocks (benches/behavioural.lib) with the same ports, a design aid that CI does not judge |
| logic | benches/logic.py | the Icarus reset test of pll_ctrl (benches/logic/reset_tb.sv): reset_unknown; then the self-checking cases around the model on model/fits/{tt,ss,ff}.json (cold start and search at N = 14, 16, 19, calibration failure at both ends, handover, drift out of band, standby, wake at the null, loss of lock, temperature ramp): failures |
| relock | benches/relock.py | at each corner and at -40, 25 and 125 C: vmid, the calibrated band and vctrl for 4.0 GHz, the held filter's leakage with the stopped ring on it, and the first sample at wake, on transistors; then 10 us of standby and wake in the model at 16 wake phases over plus and minus T/8: cycles, err_ps |
| delvtrand | benches/delvtrand.sp | the threshold shift that delvtrand gives one device of each polarity (30 mV asked) |
| block decks | benches/BLOCK.sp | one short deck for each block, run with `signoff sim` while designing |

The measurement code is in measure/ and its tests in tests/. The directed Icarus tests of the logic
(tests/logic/sequence_tb.sv) run under pytest with the rest.

## Documents

- doc/design_review.rst: the review of the plan and the test or run that covers each finding.
- doc/loop_design.md: loop equations and the chosen filter, pump and gain numbers.
- doc/logic.md: the control logic, its registers, states, wake steps, synthesis result and its bench around the model.
- doc/model.md: the real-number model, its blocks, assertions and output.
- doc/model_fit.md: how every block is measured into a fit, and the model's agreement with the transistor loop.
- doc/relock.md: the relock bench.
- doc/notes/: a short note for each design failure met, with its cause and fix.
- signoff/pending: every figure not met and every part of the specification not built yet.
