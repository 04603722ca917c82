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
marked, and each stands in signoff/pending with its reason. The loop and mismatch figures are those
of `signoff sim signoff/boxelder.toml loop --corner X` and `make mismatch CORNER=X` on clean clones
of commit 9625761, the three loop corners, make loop and the mismatch bench sharing the 8 cores;
CI runs the same benches through `signoff run`. The ring figures are from the ring bench on the same
design (ring tuning commits).

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| uncovered_mhz (0) | 0 | 0 | 0 | ring bench, schematic |
| f_low_ghz (at most 3.5) | 3.171 | 3.328 | 3.114 | ring bench, schematic |
| f_high_ghz (at least 4.75) | 5.225 | 5.143 | 5.302 | ring bench, schematic |
| overlap_min (at least 0.3334) | 0.608 | 0.483 | 0.664 | ring bench, schematic |
| lock_err_ps (at most 5) | 1.407 | 1.899 | 2.613 | loop bench, worse of its settling run (last 20 cycles) and transistor run (last 20 cycles), schematic |
| count_err (0) | 0 | 0 | 0 | loop bench, worse of both runs, schematic |
| spur_dbc (at most -35) | -67.91 | -72.91 | -63.19 | loop bench, transistor run, schematic |
| edge_spur_dbc (at most -35) | -62.51 | -65.79 | -59.89 | loop bench, transistor run, schematic |
| power_mw (at most 20, tt) | 1.623 | (1.474) | (1.903) | loop bench, transistor run, schematic |
| quad_err_deg (at most 3, ss) | (10.91) | 23.56, **unmet** | (bench stopped) | mismatch bench, worst of 20 samples (seeds 1 to 20), schematic |
| duty_min_pct (at least 47.5) | 46.90, **unmet** | 41.32, **unmet** | bench stopped, **unmet** | mismatch bench, schematic; at ff sample seed 12 finds no operating point |
| duty_max_pct (at most 52.5) | 53.00, **unmet** | 52.35 | bench stopped, **unmet** | mismatch bench, schematic |
| reset_unknown (0, tt) | 0 | | | logic bench, Icarus reset test of the RTL |
| pm_deg (at least 55) | 71.02 | 72.32 | 66.56 | model bench (signoff sim on the budget branch, commits 90a7f59 at tt and ff and 27cb0cf at ss), model fitted to schematic block runs, exact sampled loop at the largest Kvco within 50 mV of the preset |
| bw_mhz (5 to 15) | 10.697 | 7.523 | 9.727 | model bench, as above |
| rj_ps (at most 4) | 17.82, **unmet** | 15.68, **unmet** | 21.51, **unmet** | model bench, as above: an estimate from impulse sensitivity and .noise of schematic block runs, shaped by the model's loop; the reference's own noise is not in it |
| step_mismatch_pct (at most 20) | 3.43 | 3.60 | 5.35 | loop bench (signoff sim, tt on the agree branch at a6e3a85, ss and ff on clean clones of b2f4818), model on a fit measured in the same run against the transistor run's 20 ps step |
| relock cycles (at most 40) | 10, 23, 55 at -40, 25, 125 C, **unmet** | 8, 9, 14 | 36, 41, none at 125 C (no band reaches 4.0 GHz), **unmet** | relock bench in the clean-clone CI run of 131c45d, model with leakage, tuning and wake phase from the schematic |
| relock err_ps (at most 5) | 1.671, 2.255, 7.461, **unmet** | 0.926, 1.453, 2.739 | 3.013, 5.445, none at 125 C, **unmet** | relock bench, as above |
| failures (0, tt) | 125, **unmet** | | | logic bench on main at 18175e3, model on the committed fits: every case passes at every fit except the temperature ramp (R9) |
| flow rows | | | | not built, **pending** |

The ring figures are from the ring with four steering pairs and the biased buffer tail. The loop
bench was run again on them at every corner, still at code 3, and its figures are from those runs.
At ff the settling run started 25.8 ps off where 40 ps was asked. The make loop table below was
measured before those two changes and has not been run again.

The ring bench also prints the tuning gain and the oscillation at the preset band. Kvco is taken
between neighbouring points of a 9-point sweep over the middle 80% of the control window (kvco_min,
kvco_max) and from end to end (kvco_mean). The most ring power of any band (band 31 at the top of the
window) was read from the band runs' tables, and the bench prints it as ring_max_mw from now on. The
last column is `signoff sim signoff/boxelder.toml ring --corner ss --at wire=2`, with every wire load
doubled.

| figure | tt | ss | ff | ss, wire = 2 |
|---|---|---|---|---|
| preset band, vctrl | 8, 0.3233 V | 3, 0.2769 V | 10, 0.3835 V | 5, 0.3246 V |
| kvco_min, kvco_mean, kvco_max (GHz/V) | 1.532, 1.723, 1.805 | 1.514, 1.678, 1.769 | 1.429, 1.686, 1.835 | 1.487, 1.644, 1.740 |
| largest departure from kvco_mean (%) | 11.1 | 9.8 | 15.3 | 9.5 |
| Kvco at the preset, 20 mV either side (GHz/V) | 1.798 | 1.690 | 1.679 | 1.739 |
| stage-0 amplitude (V), slope at the crossing (mV/ps) | 0.249, 5.73 | 0.195, 4.89 | 0.269, 5.56 | 0.204, 5.11 |
| ring power at the preset (mW) | 0.445 | 0.318 | 0.546 | 0.369 |
| ring power, most of any band (mW) | 0.980 | 0.893 | 1.102 | |
| fine range of the bands (%) | 11.6 to 13.2 | 9.8 to 11.2 | 13.1 to 14.8 | |
| band 0 bottom, band 31 top (GHz) | 2.470, 7.334 | 3.328, 7.759 | 2.122, 7.100 | 3.002, 7.072 |
| uncovered_mhz, f_low_ghz, f_high_ghz, overlap_min | | | | 0, 3.178, 5.198, 0.529 |

With the measured detector slope, Kvco, Gm and pulse widths, benches/loop_margin.py puts the
unity-gain frequency at 16.5, 14.2 and 14.5 MHz at code 3 and at 12.3, 10.3 and 11.2 MHz at code 2
(tt, ss, ff), so the reset pulse-width code must become 2 to hold 9 to 13 MHz at every corner
(doc/loop_design.md). The loop bench still runs code 3.

benches/d2c_buffer.sp with a 4 GHz sine of 0.13 V at 0.51 V (its last case), the tail read at the
operating point; before is the tail gate at vdd:

| figure | tt | ss | ff |
|---|---|---|---|
| tail current (uA), before | 111.3, 124.2 | 109.5, 84.4 | 116.2, 179.7 |
| supply current (uA) | 168.7 | 164.3 | 187.1 |
| delay (ps), before | 36.8, 37.3 | 55.8, 50.5 | 29.2, 28.4 |
| duty over the five cases (%) | 50.29 to 50.71 | 48.95 to 49.91 | 50.84 to 51.27 |

The loop bench also prints what it found on the way (same runs):

| figure | tt | ss | ff |
|---|---|---|---|
| preset band, vctrl | 8, 0.3221 V | 3, 0.2829 V | 10, 0.3739 V |
| preset frequency error (MHz) | 0.169 | 0.572 | 0.002 |
| Kvco at the preset (GHz/V) | 1.793 | 1.750 | 1.629 |
| stage-0 amplitude (V) and detector slope (mV/ps) | 0.249, 6.04 | 0.195, 4.93 | 0.269, 6.40 |
| sampler clock edge after the held point (ps), transistor run (start run) | 11.09 (11.16) | 16.91 (17.33) | 7.19 (6.79) |
| settling run: first error and lock_err_ps (ps) | 40.57, 0.982 | 40.83, 1.899 | 25.23, 0.562 |
| transistor run: first error and lock_err_ps (ps) | 18.27, 1.407 | 18.16, 1.581 | 20.48, 2.613 |
| transistor run corrects with the right sign | yes | yes | yes |
| reference phase step that places the first pumped sample (ps) | 13.9 | 13.6 | 8.3 |
| lock_detect's lock flag, and the cycle it rose in (transistor run) | 1, 38 | 1, 38 | 1, 38 |
| div after the centre of the dz_pfd windows in lock (ps), transistor run | 247.2 | 13.3 | 249.2 |
| static offset from the transient rshunt's leak (ps) | 3.3e-13 | 3.6e-13 | 3.7e-13 |

The settling run at ff starts 25 ps from the crossing, not 40, because its start run places the
fitted ring less exactly at the 2 ps step it needs there. Its lock figure is still over the last 20 of
64 cycles. In lock, div sits one output period (about 250 ps) after the centre of the dz_pfd windows
at tt and ff and on the centre at ss: after div_rst the divider restarts on one output edge or the
next, and which one depends on the corner's delays. With the helper pump off this only narrows the
margin of the 450 ps window that lock_detect reads, and lock was declared at every corner.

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

The loop bench (benches/loop.py) runs at each corner in four steps.

1. Preset. Open-loop runs of the whole pll_core with vctrl forced pick the band whose frequency at
   mid-window is nearest N x 250 MHz, as the band search would, and then find vctrl by false position
   on the measured points until the ring is within 1 MHz of its target.
2. Fit. The preset run gives the stage-0 waveform as a Fourier series in the ring's phase, the ring's
   tuning as the measured points, the divider's delay after the ring crossing, and the sampler's delays.
3. Settling run. The same pll_core netlist with the ring, its buffers and the divider swapped for
   models fitted at the corner (every other block on transistors) starts from the preset with 40 ps of
   phase error and runs 64 reference cycles.
4. Transistor run. The whole pll_core and its sixteen lane loads, with pll_ctrl co-simulated
   through d_cosim and Verilator, start in lock at the preset with a 20 ps phase step and run 40
   reference cycles. spur_dbc, edge_spur_dbc, power_mw and the count come from here, so sampler
   kickback on the real ring is in them.
5. Model. Beside those two runs, model/fit.py measures every block at the corner from the same
   preset on one ngspice slot (about 500 CPU s), and the model runs the transistor run's step on
   that fit. step_mismatch_pct is the largest difference of the two responses over 40 cycles, each
   as a share of its own step, with the model's error taken at the held point as the transistor
   run's is (doc/model_fit.md).

pll_ctrl sets every code and enable of the transistor run and of make loop. A small wrapper
(benches/cosim/loop_ctrl.sv) writes the registers after reset (run with band_manual and standby, N,
the preset band and pulse code 3), so the logic powers up, waits its bias time and parks in standby
with the ring stopped and vctrl held at the preset. A wake input then clears standby, and the logic
starts the ring on a reference edge, releases the divider and dz_pfd, clears iso and enables the gm
pump, as after a real standby. Its outputs reach the pins through kit inverters, and the analog
outputs reach it through two kit inverters each. Every reference edge after the one that starts the
ring is moved by one phase step, found by a short start run, so that the first pumped sample lands
20 ps (transistor run) or 40 ps (make loop) after the locking crossing
(doc/notes/loop-cosim-start.md). The transistor run prints lock_detect's lock flag and the cycle in
which it rose (the earliest is 40 reference cycles after the wake), and where div falls in the
dz_pfd's windows.

lock_err_ps and count_err are the worse of the two runs, each over its last 20 cycles. The bench also
prints whether the transistor run corrected with the right sign (a late held point must lower vctrl),
the phase error of every cycle of both runs, and each run's CPU seconds per simulated ns.

The sampler phase error is read the way the detector sees it: the time from the upward zero crossing
of stage 0, as it reaches the switch through the isolation stage, to the point of that slope whose
value the sampler held. The sampler holds that point about 11 ps before the edge of its buffered
clock at tt (aperture delay and tracking lag), and the bench prints this skew on its own
(doc/notes/sampler-aperture-skew.md).

## The mismatch bench

The mismatch bench (benches/mismatch.py, `make mismatch CORNER=ss SEED=7`) runs the whole pll_core
open loop, with its sixteen lane loads, exactly as the loop bench's preset search runs it. The preset
search finds the band and vctrl for 4.0 GHz without mismatch. Then 20 samples run at that band and
vctrl, sample k with seed SEED + k (SEED is 1 unless set), three ngspice runs at a time on one thread
each.

The PDK has no mismatch models, so the bench draws a threshold shift (delvtrand) for every MOS device
of the deck, the kit cells' included, from a gaussian of sigma vt_sigma_2fin x sqrt(2/nfin). The draw
sits in each device line, so ngspice evaluates it once for every instance. A one-device run confirmed
that the ASAP7 model takes delvtrand as an instance parameter and that 30 mV moves the threshold by
30.0 mV (benches/delvtrand.sp, bench delvtrand, nmos_lvt and pmos_lvt with two fins read at 100 nA a
fin, at every corner). Positive values lower the threshold's magnitude.
Every sample prints the shift and fin count of each of its 857 devices by name. The bench checks that
every device has a value of its own and none is zero, that the shifts over their own sigma have a
sigma near 1, that a repeat of the first seed draws the same values and the next seed other ones.

Each sample runs 3.2 ns at a 1 ps maximum step (1/250 of the output period). From 1 ns on, the
rising edges of the four clocks at vdd/2 give each adjacent pair's spacing error from 90 degrees,
averaged over the window's whole cycles, and every clock's duty cycle. The bench prints the worst
absolute spacing error (quad_err_deg) with its seed and pair, the lowest and highest duty cycle with
theirs, the sigma of the spacing error, the nominal figures of the same deck without mismatch, and
the share that shows at the ring's own zero crossings (stages 0 and 2). BOXELDER_MISMATCH_BLOCKS
limits the draw to named subcircuits or device-name prefixes (d2c_buffer.nin) to find which devices
dominate. BOXELDER_SAMPLES and BOXELDER_PRESET (band:vctrl, in place of the search) shorten such
exploratory runs.

Mismatch moves the ring's frequency at the fixed preset vctrl, mostly through the bias block's ring
current, so each sample is measured at its own frequency, which the bench prints. A locked loop would
retune the band and vctrl, and the bench does not yet.

`make mismatch CORNER=X` with seeds 1 to 20 gave these figures (schematic). The shares are sigmas
over the 80 spacings, the ring's share taken from the zero crossings of stages 0 and 2.

| figure | tt | ss | ff |
|---|---|---|---|
| preset band, vctrl | 8, 0.3988 V | 3, 0.3389 V | 12, 0.3551 V |
| nominal spacing error (deg), duty cycle (%) | 0.03, 50.21 to 50.22 | 0.05, 50.22 | 0.02, 50.35 to 50.36 |
| sample frequencies (GHz) | 2.29 to 5.44 | 3.01 to 4.73 | 1.58 to 6.33 |
| spacing error sigma (deg), ring's share | 3.63, 2.35 | 5.54, 2.12 | 3.54, 2.69 |
| worst spacing error (deg) | +10.84, seed 17, ck0 to ck90 | +14.39, seed 12, ck90 to ck180 | +10.66, seed 17, ck0 to ck90 |
| lowest duty cycle (%) | 47.47, seed 7, ck90 | 46.27, seed 7, ck90 | 47.80, seed 7, ck90 |
| highest duty cycle (%) | 52.96, seed 12, ck0 | 55.08, seed 6, ck90 | 53.05, seed 12, ck0 |
| CPU s, wall s (bench) | 1287, 528 | 1315, 519 | 1379, 520 |

An earlier two-sample run at tt (BOXELDER_SAMPLES=2, 2.6 ns a run) gave seed 1 the same four spacing
errors to 1 mdeg. The buffers dominate both rows, and the ring's pairs and tail mirrors add to them
(doc/notes/quadrature-mismatch.md).

## Run time

Simulation cost is given as CPU seconds per simulated ns, one thread a run, since wall times move
with whatever else the machine runs. The figures are the loop bench's own. The last `bash .ci/run`
on a clean clone of commit 16a2a84 (read-only shared/ beside it, empty HOME, 8 cores) passed with
SIGNOFF OPEN in 3454 s (58 minutes); its loop bench gave:

| corner | transistor run, pll_ctrl co-simulated (CPU s/ns) | settling run (CPU s/ns) | transistor run wall (s) | loop bench wall (s) |
|---|---|---|---|---|
| tt | 9.08 | 1.60 | 2207 | 3016 |
| ss | 8.59 | 1.61 | 2009 | 2999 |
| ff | 9.55 | 2.86 (2 ps step) | 2223 | 2866 |

In the runs of commit 9625761 above, with make loop and the mismatch bench also on the cores, the
same transistor runs cost 9.37, 9.00 and 10.05 CPU s/ns, so the margin to the 10 s/ns that the
review set is small at ff. Before the logic was co-simulated the deck cost 7.3, 6.9 and 7.6 CPU s/ns
run by itself (doc/notes/loop-run-time.md), cut from 13 to 18 by a dz_pfd on hand-written
flip-flops, lane loads equal to the kit INVx4 input and the KLU solver. The 19 kit inverters that
drive the pins and the 10 that receive the logic's inputs add the rest. The deck still needs a 2 ps
maximum step, because trap stops with "timestep too small" at 3 ps and above
(doc/notes/kit-gate-current-step.md), and the transistor run now also simulates pll_ctrl's 60 ns
of warm start before the wake (about 233 ns in all). The loop bench therefore takes about 50 minutes
a corner, and CI takes about an hour against the 30 minutes it aims at.

The benches added with the model cost, one ngspice thread a run:

| bench | CPU s a run | runs in CI | CPU s in CI | run that measured it |
|---|---|---|---|---|
| loop, transistor run (CPU s/ns) | 1636 to 1833 wall s at 6.9 to 7.6 | 3 | | loop bench at tt (agree branch) and on clean clones of b2f4818 at ss and ff |
| loop, fit beside it | 457 to 532 | 3 | about 1500 | the same runs |
| model, with the jitter budget | 940 to 1040 (budget 198 to 231 of it) | 3 | about 3000 | model bench on the budget branch |
| relock | 216 to 247 | 9 | about 2100 | make relock CORNER=ss and single runs |
| logic, model cases | 460 | 1 | 460 | logic bench on main |

The relock bench is over its share of 100 CPU s a run (the dz_pfd and gm_pump decks of model/fit.py
take 121 s of it), and with the fits in the loop bench CI's whole CPU time stands well above the 200
CPU minutes that a 2-core machine allows: `bash .ci/run` on a clean clone of 131c45d (read-only
shared/ beside it, empty HOME, 8 cores) passed with SIGNOFF OPEN in 69.7 minutes and 395 CPU minutes
(user time). Cutting it is part of the matching and repair work that follows.

## Using it

Two commands serve a user:

| command | what it does |
|---|---|
| `make loop CORNER=tt N=16` | the whole loop on transistors at one corner (tt, ss or ff) and ratio (14 to 19), with pll_ctrl co-simulated, through `signoff sim`: the preset search, a short start run, then the warm start and wake and 60 reference cycles from 40 ps of phase error. It prints the preset, lock_err_ps, count_err, spur_dbc, edge_spur_dbc, power_mw, lock_detect's flag and the cycle it rose in, the div position in the dz_pfd windows, the cost in CPU s/ns and the wall time. It took 67 minutes at tt on a shared machine |
| `make corners` | make loop at ss, then at ff |
| `make model CORNER=tt` | the model bench at one corner (all three without CORNER) through `signoff sim`: measures every block on transistors at the corner into a fit (model/fit.py, doc/model_fit.md), prints pm_deg and bw_mhz with every number the formula takes, runs the jitter budget on that fit and prints rj_ps with each source's share (doc/budget.md), and copies the fit to model/fits/CORNER.json, which the logic bench reads. About 9 minutes and 950 CPU s a corner |
| `make budget CORNER=tt` | the model bench at one corner, then doc/phase_noise_CORNER.png (phase noise by source, an estimate) from its run folder |
| `make relock CORNER=ss` | the relock bench at one corner at -40, 25 and 125 C, one run at a time: leakage, tuning and the wake phase on transistors, then 16 wake phases in the model (doc/relock.md). About 4 minutes and 230 CPU s a temperature |
| `make mismatch CORNER=ss SEED=7` | the mismatch bench at one corner: the preset search, then 20 seeded samples from seed SEED. It prints quad_err_deg, duty_min_pct and duty_max_pct with the sample and the pair or clock of each, the spread, the nominal figures, CPU seconds and wall time. It takes about 9 minutes |
| `make test` | the README's test command: the unit tests, lint (Verilator and Icarus) and synthesis (Yosys) of the logic, then `signoff run signoff/boxelder.toml` whole, and the pending list in full after its verdict |

`make ring CORNER=ss` runs the tuning bench alone, and `make lock-plot` draws doc/lock_tt.png from the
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
| bias | vdd vss ib_ring ib_samp0..3 ib_pump ib_fll vmid vbn_buf | constant-gm beta multiplier with start-up, vmid at vdd/2, vbn_buf the gate of every buffer tail (an NMOS diode fed from the core) |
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
| ring | benches/ring.py | every band at both ends of the control window (64 runs a corner), ring with its buffers and samplers; uncovered_mhz, f_low_ghz, f_high_ghz, overlap_min, the preset point for 4.0 GHz and Kvco there, then a 9-point sweep of the preset band over the middle 80% of the window (kvco_min, kvco_mean, kvco_max), and the stage-0 amplitude, slope and ring power at the preset |
| loop | benches/loop.py | preset search on the transistor ring, then the split pair of runs with pll_ctrl co-simulated in the transistor run, and the model on the same step from a fit made in the same run (above); the loop rows and model_agreement at every corner in CI |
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
