# Standby and relock

In standby pll_ctrl turns both pumps off, sets iso and stops the ring, and keeps every code. The
filter stays on the ring's input with only leakage to move it. On wake the ring starts on a
reference edge from its forced state, and the sample on the next edge is the first one pumped
(doc/logic.md gives the steps). The specification asks for relock after 10 us of standby to within
5 ps of sampler phase error in at most 40 reference cycles, with the droop taken from the transistor
leakage bench, in the model.

The relock bench (benches/relock.py, signoff bench relock) does this in one run at the corner and
temperature it is given. It measures the leakage, the kick on vctrl as iso closes at wake, the
ring's tuning near 4.0 GHz and the wake phase on transistors, writes a fit from them, and runs
standby, wake and relock in the model at 16 wake phases. The relock figures therefore come from the
model, with transistor-measured leakage, kick, tuning and wake phase. The filter stays on the ring's input in standby, so the ring's gates count in
the leakage. `make relock CORNER=ss` runs it at -40, 25 and 125 C, one run after another.

## Transistor runs

Every run goes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the run's own corner and
temperature. Nothing is read from an earlier run or a committed fit.

| what | deck | gives |
|---|---|---|
| vmid | bias block, operating point | the voltage the band search presets |
| band | benches/ring.py's deck (2.4 ns a run) at vmid, two probe bands and then the pair around 4.0 GHz | the band the search keeps: of the highest band that runs slow and the one above, the nearer to 4.0 GHz |
| vctrl and slope | the same deck on that band, by secant to within 3 MHz of 4.0 GHz, and a point 15 mV to the side where none lies within 30 mV | the lock voltage, the tuning curve and its slope there |
| leakage | model/fit.py's leak_body (loop_filter, gm_pump, fll_pump, sampler and bias, 10 us with iso set and vctrl held at the lock voltage) with the stopped ring_vco added on the held node | filter.leak and vmid in standby |
| filter leakage | model/fit.py measure_leak as it stands, without the ring | printed beside the leak, for comparison |
| kick at wake | two copies of loop_filter, gm_pump, fll_pump, sampler and bias wired as in pll_core in one run, held in standby from the lock voltage with vctrl free, iso cleared through a kit INVxp67 after 10 us and after 100 us | the step of vctrl as iso closes, and the pump node against vctrl just before |
| wake run | ring, samplers, null comparator, gm_pump, buffers, dummies and divider as in pll_core (no lane inputs), vctrl held by a source, the reference through pll_core's input inverters, and the loop bench's copy of the wake steps (wake_start.sv) on the same bridges and kit drivers | the ring's frequency in each reference cycle after its start, the error of every sample, the phase the model starts from, sampler transfer, sampling delay, divider delay, ring amplitude, where the divider's release lands |
| blocks | model/fit.py measure_pump at a 6 ps largest step and measure_pfd at 4 ps (each again at the finer steps if it fails), measure_null, measure_fll | the rest of the fit |

The kick is the signed extreme of vctrl within 2 ns (about R C2) after iso falls, from its value
0.1 ns before the edge, since the iso driver's input edge already couples onto vctrl
(measure/relock.py wake_kick). The deck runs Gear, because trap rang on the pump node as iso closed
at steps far above its time constant. The second copy's 100 us let the pump node settle at 125 C
(about 40 us at ss). At -40 and 25 C it is still moving by fA-scale currents after 100 us, so the bench
prints its drift over the last tenth of each standby.

In the wake run the copy takes wake on the first reference edge, at 0.25 ns, and starts the ring
0.3 ns later. The operating point is the forced ring, so nothing needs to settle before. The ring
leaves its forced state (ph1n held at vdd while ring_en is low, through ring_vco's start buffer),
and every buffer and dummy coupling leaves standby charged to that state. The next edge, one reference period on, carries the
first pumped sample, found from the pump's own pulse (doc/notes/relock-wake-run.md). Twelve more
edges, two ring periods plus a twelfth apart, give the sampler transfer
(doc/notes/relock-transfer-spacing.md). A last edge follows three reference periods after the ring's
start edge (12 ns, about eight time constants of the couplings), and its sample is the last. The
run goes on 0.4 ns past that edge, because the sample's own switch charge can push the isolation
stage's next crossing beyond 0.3 ns, and a sample with no crossing after it is dropped.

Every error is the sampling instant less the nearest rising crossing of the isolation stage, as in
the model's sampler transfer, but the crossing is carried on from those at least 20 ps before the
sample (measure/relock.py undisturbed_errors). A sample's own switch charge moves the crossings
that follow it closely, while the held value was taken before, so the crossing nearest the sample
would misplace a sample that lands just ahead of it (doc/notes/relock-wake-run.md). The transfer is
built from the same errors and the held values 50 ps after each sampling edge. The fit keeps a
least-squares sum of the first, third and fifth harmonics of the ring frequency through those 14
points, at 48 even steps over a period, because the model interpolates the table linearly and the
chord between the raw points either side of the null moved the loop gain by up to a factor of 2.3
from run to run (doc/notes/relock-transfer-fit.md). The bench prints the points' rms residual about
the fit and fails above 10 mV.

The bench prints the ring's frequency in each of the three reference cycles after the ring's start
(the first counted from 0.8 ns after ring_en rises) and the error of every sample from the first
pumped one on. The model starts from the end sample. Its error is taken back to 4.0 GHz by the last
cycle's frequency offset over the whole time since ring_en rose (measure/relock.py wake_recovery),
and the model's first pumped sample is placed there. The last cycle's frequency stands for the
held vctrl's settled one, which lies below 4.0 GHz because the ring bench reads the ring within
2 ns of its start (Results). The phase that the recovering couplings cost, before the first sample
and after it, is therefore carried into the model, which then runs at the frequency the ring has
once they have settled. For comparison the bench also prints the first sample's error taken back
by the frequency before it (wake_first_err_ps), the rule the bench used before.

The fit measures band_used alone. Every entry of ring.bands repeats its line, and the testbench
fails a run that leaves band_used, which band_manual prevents. The model runs at the fit's own
temperature, so ring.temp_coefficient is written as 0 and never acts.

## Running it

`make relock CORNER=ss` runs the bench at -40, 25 and 125 C, one run after another. Inside a run
at most two ngspice processes run at once (model/fit.py's slot count), the wake run included.
BOXELDER_SPICE_PROCESSES sets another count, for example 1 on a shared machine. Two partial runs
serve as design aids and print no relock figures, so signoff reports those rows unmeasured:

| BOXELDER_RELOCK_PART | runs | about |
|---|---|---|
| kick | vmid, the filter leakage and the kick deck at vctrl = vmid | 5 CPU s |
| wake | vmid, band and vctrl, and the wake run | 110 to 150 CPU s |

The kick part runs without a calibrated band, so it also serves where no band reaches 4.0 GHz.

## Model scenario

model/tb/relock_tb.sv runs one wake phase through model/run.py:

- warm start into standby at band_used with band_manual, filter started at the lock voltage, wake
  with the first pumped sample at the pump's zero-charge point;
- lock, then 48 more samples, whose last 8 give the lock point;
- standby requested, iso held for 10 us (the run prints the time and fails below 10 us), with
  filter.leak moving vctrl;
- wake with the reference shifted so that the first pumped sample lands at the wake phase, and the
  measured kick added to vctrl as iso closes (the larger of the two standby lengths' kicks, as a
  charge of kick x C2 on vctrl that then spreads through R onto C1);
- one line a pumped sample up to 100 reference edges after the write clearing standby.

The bench runs the 16 phases spread evenly over the wake phase from the end of the wake run plus and minus an
eighth of a ring period (31.25 ps), ends included, two at a time. Each phase is stopped at 4000 reference cycles,
about 1250 more than the scenario needs, and a phase stopped there fails the bench.

| figure | meaning |
|---|---|
| cycles | worst over the phases of the edge, counted from the edge that takes the write clearing standby, from which every later sample stays within 5 ps of the lock point; a phase whose last sample lies outside, or that fails an assertion, counts 100 |
| err_ps | worst over the phases of the largest error from edge 40 to edge 80 |
| cycles_wake_ps, err_wake_ps | the wake phase of each worst, from the pump's zero-charge point (lock_point_ps) |
| leak_pa, droop_mv | the measured leak, and leak times 10 us over C1 plus C2 |
| filter_leak_pa | the leak without the ring's input |
| wake_kick_mv | the kick at wake after 100 us of standby (wake_kick_10us_mv and _100us_mv for both, with pump_node_*_mv and pump_drift_*_mv_per_us) |
| model_kick_mv | the kick the model wakes with |
| div_release_ps, div_release_to_ck0_ps | in the wake run, div_rst's fall after the reference edge that releases it, and the next ck0 rising edge after that fall |
| div_first_edge_ps, div_first_edge_periods | the first div rising edge after the same reference edge, which follows the divider's own reset release |
| div_grid_ps, div_grid_periods | the first counted div edge less one reference period, from the same reference edge: where div lands against the next reference edge |
| model_droop_mv | vctrl at standby entry less vctrl at wake in the model |
| wake_err_ps | the wake phase the model starts from, from the same point: the end sample's error taken back to 4.0 GHz |
| wake_first_err_ps | the first pumped sample's error taken back by the frequency before it, from the same point |
| wake_held_err_ps | the first pumped sample's error read from the held value, as the loop bench reads errors |
| wake_end_mhz_off, wake_end_correction_ps | the last cycle's frequency less 4.0 GHz, and the correction it gives the end sample |
| wake cycle lines | the ring's frequency in each reference cycle after its start, and its departure from the last cycle's |
| wake sample lines | every sample's error from the first pumped one on, from the zero-charge point, before any correction |
| sampler_slope_mv_per_ps, sampler_fit_rms_mv | the transfer fit's slope at the null, and the rms residual of the wake run's points about the fit |
| pump_step_ps, pfd_step_ps | the largest step that the gm_pump and dz_pfd decks ran at |
| pfd_offset_ps, pfd_window_ps, pfd_window_wide_ps | dz_pfd's measured centre and its two window half-widths |
| pfd_outside_samples, pfd_outside_wide_samples | most samples after wake, over the phases, on which dz_pfd's outside and outside_wide flags were set |
| cpu_*_s | CPU seconds of each step (the ring runs are what the measurement leaves after the other steps) |
| cpu_s, wall_s | CPU seconds of the whole run (ngspice, Verilator, Icarus and vvp together) and its wall seconds |

The counts start at the wake write, two edges before the first pumped sample, as the 40 cycles of
the specification do. The bench prints the pump's zero-charge point as lock_point_ps and quotes wake
phases from it, while each error in the figures is taken from the model's own lock point. On the
committed ss fit the two agreed within 0.01 ps (16.90 ps). The assertions of pll_model (lock_at_null among them)
run in every phase.

After wake pll_ctrl goes from STANDBY to TRACK, where fll_en stays low, so dz_pfd's up and dn never
reach the filter and its outside flag (read only in ACQUIRE) does nothing. Only outside_wide acts,
through lock_detect, and it must stay low in every phase for the relock figures not to depend on
dz_pfd's figures. The bench prints both counts.

The wake steps sit together at the top of benches/relock.py (RING_EDGE, PUMP_CYCLES), and
benches/cosim/wake_start.sv copies them from rtl/standby.sv for the wake run. If the sequencer
enables the pump a reference cycle later, PUMP_CYCLES must become 2 together with the copy, and every
cycle count will then be about one higher, since the counts start at the wake write.

## Results

Results from the model, with leakage, tuning, kick and wake phase measured on the schematic, from
`signoff run signoff/boxelder.toml` on 5e143e9 (the ring current from the 675 ohm ring reference),
which runs the bench at every corner and temperature. Wake phases are from the pump's zero-charge
point, and a negative one lands early.

| corner at | cycles (at most 40) | err_ps (at most 5) | wake phase the model starts from, first-sample rule (ps) | phase of the worst cycles, of the worst err (ps) | band, vctrl | last cycle less 4.0 GHz (MHz) | first, second cycle from the last (ppm) | zero-charge point (ps) | transfer slope (mV/ps), fit rms (mV) | samples with outside_wide | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 8 | 0.844 | 1.85, 7.75 | 33.10, 33.10 | 18, 0.3194 V | -20.322 | -1387, -61 | 17.74 | 4.367, 1.12 | 0 | 176.5 |
| ss, 25 C | 8 | 1.139 | -2.10, 1.27 | -33.35, -33.35 | 19, 0.3192 V | -15.209 | -845, -7 | 17.36 | 4.961, 1.29 | 0 | 164.4 |
| ss, 125 C | 11 | 2.224 | -4.02, -3.15 | -35.27, -35.27 | 16, 0.3285 V | -8.368 | -278, +14 | 16.93 | 4.356, 3.39 | 0 | 159.5 |
| tt, -40 C | 11 | 1.306 | 18.48, 20.42 | 45.56, 49.73 | 15, 0.3467 V | -17.503 | -542, +24 | 10.60 | 5.806, 1.66 | 0 | 190.4 |
| tt, 25 C | 11 | 1.590 | 12.74, 14.05 | 43.99, 43.99 | 15, 0.3463 V | -15.172 | -386, +16 | 10.63 | 5.998, 1.23 | 0 | 169.4 |
| tt, 125 C | 39 | 4.682 | 5.38, 6.31 | 36.63, 36.63 | 11, 0.3185 V | -10.578 | -234, -1 | 9.64 | 4.026, 1.43 | 0 | 163.6 |
| ff, -40 C | not finished in that run | | | | | | | | | | |
| ff, 25 C | 35 | 2.927 | 22.24, 23.08 | 53.49, 53.49 | 11, 0.3810 V | -14.082 | -235, +3 | 6.43 | 6.381, 2.27 | 0 | 165.7 |
| ff, 125 C | 59 | 13.017 | 13.05, 14.06 | 44.30, 44.30 | 6, 0.3438 V | -6.024 | -245, -5 | 4.03 | 3.217, 3.11 | 0 | 159.4 |

The run at ff and -40 C had not finished when signoff's time limit for it ran out, because its 10 us
leak run did not converge with ib_ring left open. With the ring's input mirror on ib_ring in that
deck (model/fit.py), `signoff sim signoff/boxelder.toml relock --corner ff --at temp=-40,125` on
1383f02 gave 32 cycles and 1.874 ps at -40 C, and 59 cycles and 13.087 ps at 125 C. In the eight runs that finished no phase failed an assertion or left band_used, and
outside_wide was never set after wake, so the dz_pfd figures did not act.

ff at 125 C misses the specification's 40 cycles and 5 ps, with 59 cycles and 13.017 ps. Every
phase from 19.30 ps late to the end of the sweep at 44.30 ps settles after edge 40 (edges 45 to 59)
with 5.725 to 13.017 ps of error, and the earliest phase (-18.20 ps) settles on edge 41 with 5.003
ps. Every other finished run meets both limits. tt at 125 C meets 40 cycles by one cycle (39 cycles,
4.682 ps). ff at 125 C has figures for the first time, because band 6 now reaches 4.0 GHz at 0.3438
V, where on the previous design band 0 stayed 408.56 MHz above 4.0 GHz inside the window.

Against the previous design (the runs of 739ab8e at ss and fa0e6f1 at tt and ff, with the ring
current from the beta multiplier) and the clean-clone CI run of 4aa5944 (the first design), the
figures compare as follows:

| corner | cycles on 5e143e9; previous; 4aa5944 (-40, 25, 125 C) | err_ps on 5e143e9; previous; 4aa5944 (-40, 25, 125 C) |
|---|---|---|
| ss | 8, 8, 11; 8, 8, 10; 8, 9, 12 | 0.844, 1.139, 2.224; 0.895, 1.118, 2.248; 1.003, 1.456, 2.632 |
| tt | 11, 11, 39; 12, 11, 39; 10, 24, 58 | 1.306, 1.590, 4.682; 1.382, 1.681, 4.615; 1.648, 2.274, 9.175 |
| ff | 32 (1383f02), 35, 59; 30, 35, none; 36, 41, none | 1.874 (1383f02), 2.927, 13.017; 1.493, 2.666, none; 3.024, 5.486, none |

At ss and tt every figure is within one cycle and 0.1 ps of the previous design's. ss at 125 C takes
one cycle more (11 against 10) and tt at -40 C one fewer (11 against 12). At ff and 25 C the cycles
are the same and err_ps is 0.261 ps larger. At ff and 25 C the gm_pump deck failed at 6 ps and ran
again at 4 ps (pump_step_ps = 4). Every other deck of the finished runs ran at its largest step.

The wake phase spans -4.02 ps (ss, 125 C) to +22.24 ps (ff, 25 C) over the finished runs. At tt it
moves by 13.1 ps from -40 to 125 C, against 15.4 ps on the previous design, and it lands 9.4 to 16.6
ps later than at ss. On the previous design the ss rows bounded how early the wake phase may land
and tt at -40 C needed it about 8 ps earlier for 10 cycles, so the start buffer could not meet both
(doc/notes/relock-start-buffer.md).

The sampler transfer is the smooth fit through the wake run's points
(doc/notes/relock-transfer-fit.md). Its slope at the null is 4.36 to 4.96 mV/ps at ss and 4.03 to
6.00 mV/ps at tt. At ff it is 6.38 mV/ps at 25 C and 3.22 mV/ps at 125 C, the lowest of the runs.
The points lie within 3.39 mV rms of the fit in every run.

The couplings recover within the first reference cycle. That cycle runs 234 to 1387 ppm below the
last (the most at ss and -40 C), the second within 61 ppm of it. The wake phase the model starts
from lies 0.84 to 5.90 ps earlier than the first-sample rule gives in every run. The last cycle runs
6.0 to 20.3 MHz below 4.0 GHz at the held vctrl, which the ring bench's deck (1.9 ns from a balanced
start, 0.9 ns of it settling) had put within 3 MHz of 4.0 GHz, and the bench takes the offset out
of the end sample's error.

### Start state

With ph0n held in standby the first pumped sample landed about 60 ps early at tt and ff. Read by
`BOXELDER_SPICE_PROCESSES=1 BOXELDER_RELOCK_PART=wake signoff sim -j 1 signoff/boxelder.toml relock
--corner C --at temp=25` on the bench of 12479f7 (first-sample rule, error from the isolation
stage's nearest crossing, which the zero-charge point follows by 7 to 20 ps):

| at 25 C | ph0n held (ring_vco.sp of 46e5c77) | ph2n held (2f4b07f) |
|---|---|---|
| ss | -42.87 ps | 25.22 ps |
| tt | -58.82 ps | 5.41 ps |
| ff | -60.50 ps | 3.16 ps |

Holding ph2n starts the ring a quarter period on and moves the sample 63.7 to 68.1 ps later. Since
then ring_vco drives Nstart through a start buffer of its own, which starts the ring about 60 ps
sooner and shrinks its drift with temperature, and holds ph1n, an eighth of a period back
(doc/notes/relock-start-buffer.md).

## Cost

signoff runs each corner's three temperatures as runs of their own, which share no results, so every
block deck runs at every temperature. The gm_pump and dz_pfd figures also move with temperature
(ss on 6a4a57d):

| ss at | pulse at code 2 (ps) | gm (uS) | dz_pfd dead zone, centre (ps) | window, window_wide (ps) |
|---|---|---|---|---|
| -40 C | 230.5 | 64.75 | 114.16, 126.63 | 150, 440 |
| 25 C | 186.9 | 65.35 | 105.67, 133.90 | 150, 440 |
| 125 C | 150.8 | 65.48 | 96.89, 141.77 | 140, 440 |

The pump's charge a pulse falls by a third from -40 to 125 C, so a pump deck shared by a corner would
be wrong at two of its temperatures. The dz_pfd figures do not act in relock (outside_wide stayed low
after wake in every phase of every run in Results), but the fit must hold them.

The decks run at the largest step that held their figures. The bench's own ss and -40 C decks of
1c99304, run alone with nothing but the step changed, gave:

| deck | CPU s at 2 ps | at 3 ps | at 4 ps | at 6 ps | figures at the step used against 2 ps |
|---|---|---|---|---|---|
| dz_pfd | 62.3 | 45.5 | 33.3 | stopped at 11.7 of 46.2 ns | at 4 ps: dead zone -0.61 ps, centre +1.58 ps, both windows the same |
| gm_pump | 34.1 | 20.6 | 16.0 | 10.7 | at 6 ps: gm +1.3%, pulse at code 2 -1.4 ps |

gm_pump therefore runs at 6 ps and dz_pfd at 4 ps, each again at the finer steps if it fails. The
wake run stays at 2 ps, because at 3 ps it read the ring 315 ppm slower and the held slope 6%
steeper.

The other cuts:

- The wake run starts at the forced ring's operating point, so the edge that takes wake now comes at
  0.25 ns and the ring's start edge 0.3 ns after it (0.5 and 1.0 ns before), and the run is 12.95 ns
  long where it was 13.8 ns.
- The tuning search stops within 3 MHz of 4.0 GHz, since the wake run reads the ring 4 to 21 MHz off
  the target anyway and takes that out of its phase. It saved one ring run in the three ss runs and
  none at tt, where the search still took 5 to 7 runs.

CPU seconds by step, as the bench prints them (cpu_*_s), on 1a0e735 (the commit before the start
buffer), on 739ab8e and fa0e6f1 (the previous design) and on 5e143e9 (Results):

| step | ss at -40, 25, 125 C on 1a0e735 | on 739ab8e | on 5e143e9 | tt on 1a0e735 | on fa0e6f1 | on 5e143e9 |
|---|---|---|---|---|---|---|
| gm_pump deck | 24.2, 17.4, 24.4 | 11.7, 14.1, 10.4 | 9.7, 9.8, 9.5 | 20.3, 17.4, 19.6 | 14.9, 12.6, 12.2 | 9.5, 9.3, 9.5 |
| dz_pfd deck | 31.7, 34.5, 47.3 | 29.4, 34.7, 34.4 | 26.0, 25.9, 26.4 | 36.6, 35.0, 36.7 | 36.0, 29.7, 33.7 | 25.7, 25.9, 25.8 |
| wake run | 88.4, 102.3, 117.1 | 80.8, 68.9, 87.3 | 67.5, 65.5, 65.6 | 90.2, 90.0, 74.5 | 86.7, 89.8, 73.1 | 81.1, 70.1, 66.7 |
| ring runs | 55.3, 63.1, 45.4 | 63.0, 49.8, 38.4 | 41.3, 32.0, 24.7 | 41.0, 45.3, 42.6 | 64.6, 45.3, 54.4 | 40.8, 32.4, 29.1 |
| model, 16 phases | 16.6, 24.0, 21.9 | 16.0, 15.1, 16.4 | 12.3, 12.2, 12.7 | 16.2, 17.9, 14.9 | 18.2, 19.8, 14.9 | 13.0, 12.7, 13.2 |
| logic build | 12.3, 8.6, 12.8 | 9.4, 9.4, 8.1 | 7.0, 6.9, 7.7 | 9.9, 9.5, 8.6 | 10.7, 9.4, 11.5 | 6.8, 7.0, 7.0 |
| whole run (cpu_s) | 247.8, 272.4, 286.9 | 226.7, 207.8, 211.7 | 176.5, 164.4, 159.5 | 236.3, 230.7, 212.6 | 246.7, 220.6, 216.0 | 190.4, 169.4, 163.6 |

The ss corner fell from 807.1 to 646.2 CPU s and tt rose from 679.6 to 683.3 CPU s. Other benches
ran on the machine throughout, and steps that did not change (the ring runs at the same count, the
model, the logic build) moved by up to 20 s a run, so only the gm_pump deck's 6 to 12 s a run
stands out of that noise.

On 5e143e9 ss took 500.4 CPU s and tt 523.4 CPU s, and at ff the runs at 25 and 125 C took 165.7
and 159.4 CPU s (the run at -40 C did not finish). At tt and -40 C the wake run was made twice
(wake_run_attempts = 2).

The relock bench's share is 300 s a corner, and about 200 s a run remain:

- The wake run (70 to 90 s) cannot be shortened without changing a figure. At a 3 ps step it
  changes the transfer (above), and its length is set by the end sample two reference periods after
  the first pumped one, with the transfer edges already inside it. With the end sample one period
  after the first pumped one the transfer's twelve edges, 6.25 ns at two ring periods apart, no
  longer fit between them.
- The ring runs (about 8 s each) are the two probe bands, the pair around 4.0 GHz and two or three
  secant steps, which calibration's choice between neighbouring bands needs.
- dz_pfd's 30 comparisons run as one sequence, and a comparison's flags depend on the ones before
  it (at ss and -40 C the -410 ps comparison reads 519 ps of up less dn, carried from the 410 ps one),
  so a shorter sequence is a different measurement of window and window_wide.
- gm_pump's eight code edges need a reference high for the longest pulse, which ends with the
  reference (613 ps at code 7 at ss and -40 C), so the 2 ns spacing cannot be halved.
- The model's 16 phases each run 10 us of standby (2500 reference cycles), and the logic build,
  the null comparator deck and the small decks take about 25 s together.

## What is not covered

- The wake run starts the ring from pll_ctrl's ring_en through a kit inverter, as the loop deck
  does, and the logic's own delay is a fixed one of the co-simulation. In silicon the logic's
  output would also slow down at ss, which would move the ss wake phases earlier than these.
- pll_core has no copy of the sampler's clock path in front of the ring's start, so the wake phase
  is what the present circuit gives, and it lands 9.4 to 16.6 ps later at tt than at ss (make test on
  5e143e9).
- The divider delay is measured without the lane inputs on CK0. At ss and 125 C the wake run of
  739ab8e read 141.1 ps where the model bench's fit (whole pll_core with lanes) read 165.9 ps. It acts in the
  model only through dz_pfd's 440 ps window.
- On transistors the first pumped pulse is cut short by 4 to 14% (217.6 of 226.4 ps at ss and -40
  C, 71.8 of 83.8 ps at ff and 25 C, in the runs of 739ab8e and fa0e6f1), because pump_en rises after the sampling edge. The model
  pumps a full pulse.
- The model's ring runs at its lock frequency from the first pumped sample at the end sample's phase.
  The first two samples therefore see the phase the ring has once the couplings have settled, not
  the phase it had then, which is up to 5.90 ps later (wake_first_err_ps, make test on 5e143e9).
- The last sample moves the isolation stage's crossing after it by 7 to 19 ps, far more than the
  transfer samples do, which we have not explained (doc/notes/relock-wake-run.md).
- model/divider.sv still restarts on the first CK0 edge after div_rst falls. The transistor
  divider now samples the release on the next CK0 falling edge and keeps the grid of the rising
  edge before it (doc/notes/divider-reset-release-phase.md), and the loop bench's behavioural
  divider (benches/behavioural.lib) is the old rule too.
- The kick deck holds the reference low, as the leakage deck does, where in standby the reference
  keeps running into the samplers and the gm_pump. The stopped ring's input is not on its vctrl.
- At -40 and 25 C the pump node is still drifting after 100 us of standby (0.02 to 0.54 mV/us at
  vmid), so a longer standby can give a larger kick there than the one measured.
