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
| vctrl and slope | the same deck on that band, by secant to within 1 MHz of 4.0 GHz, and a point 15 mV to the side where none lies within 30 mV | the lock voltage, the tuning curve and its slope there |
| leakage | model/fit.py's leak_body (loop_filter, gm_pump, fll_pump, sampler and bias, 10 us with iso set and vctrl held at the lock voltage) with the stopped ring_vco added on the held node | filter.leak and vmid in standby |
| filter leakage | model/fit.py measure_leak as it stands, without the ring | printed beside the leak, for comparison |
| kick at wake | two copies of loop_filter, gm_pump, fll_pump, sampler and bias wired as in pll_core in one run, held in standby from the lock voltage with vctrl free, iso cleared through a kit INVxp67 after 10 us and after 100 us | the step of vctrl as iso closes, and the pump node against vctrl just before |
| wake run | ring, samplers, null comparator, gm_pump, buffers, dummies and divider as in pll_core (no lane inputs), vctrl held by a source, the reference through pll_core's input inverters, and the loop bench's copy of the wake steps (wake_start.sv) on the same bridges and kit drivers | the ring's frequency in each reference cycle after its start, the error of every sample, the phase the model starts from, sampler transfer, sampling delay, divider delay, ring amplitude, where the divider's release lands |
| blocks | model/fit.py measure_pump, measure_pfd, measure_null, measure_fll | the rest of the fit |

The kick is the signed extreme of vctrl within 2 ns (about R C2) after iso falls, from its value
0.1 ns before the edge, since the iso driver's input edge already couples onto vctrl
(measure/relock.py wake_kick). The deck runs Gear, because trap rang on the pump node as iso closed
at steps far above its time constant. The second copy's 100 us let the pump node settle at 125 C
(about 40 us at ss). At -40 and 25 C it is still moving by fA-scale currents after 100 us, so the bench
prints its drift over the last tenth of each standby.

In the wake run the copy takes wake on the first reference edge and starts the ring 1 ns later.
The ring leaves its forced state (ph2n held at vdd while ring_en is low), and every buffer and dummy
coupling leaves standby charged to that state. The next edge, one reference period on, carries the
first pumped sample, found from the pump's own pulse (doc/notes/relock-wake-run.md). Twelve more
edges, two ring periods plus a twelfth apart, give the sampler transfer
(doc/notes/relock-transfer-spacing.md). A last edge follows three reference periods after the ring's
start edge (12 ns, about eight time constants of the couplings), and its sample is the end of the
run. Errors are read against the isolation stage's rising crossing, as the model's sampler transfer
is.

The bench prints the ring's frequency in each of the three reference cycles from 0.8 ns after
ring_en rises, and the error of every sample from the first pumped one on. The model starts from the
end sample: its error is taken back to 4.0 GHz by the last cycle's frequency offset over the whole
time since ring_en rose (measure/relock.py wake_recovery), and the model's first pumped sample is
placed there. The last cycle's frequency stands for the held vctrl's settled one, which differs from
4.0 GHz because the ring bench reads the ring in its first 2 ns (below). A coupling that recovers
slowly therefore moves the model's start by the phase it cost, where the first sample alone would
miss what follows it. The end must be a real sample and not a point read off the ring's crossings,
because a sample's own switch charge moves the isolation stage's crossing nearest to it: on the
grid of the ss, -40 C run the crossing sat 8.2 ps after the ring's at the first sample and 12.3 ps
after it where no sample was taken. For comparison the bench also prints the first sample's error
taken back by the frequency before it (wake_first_err_ps), the rule the bench used before.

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
| wake | vmid, band and vctrl, and the wake run | 100 to 160 CPU s |

The kick part also serves where no band reaches 4.0 GHz (ff at 125 C).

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

The bench runs the 16 phases spread evenly over the measured first-sample error plus and minus an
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
| wake_err_ps | the transistor first-sample error, from the same point |
| wake_held_err_ps | the same read from the held value, as the loop bench reads errors |
| cpu_s, wall_s | CPU seconds of the whole run (ngspice, Verilator, Icarus and vvp together) and its wall seconds |

The counts start at the wake write, two edges before the first pumped sample, as the 40 cycles of
the specification do. The bench prints the pump's zero-charge point as lock_point_ps and quotes wake
phases from it, while each error in the figures is taken from the model's own lock point. On the
committed ss fit the two agreed within 0.01 ps (16.90 ps). The assertions of pll_model (lock_at_null among them)
run in every phase.

## Results

Results from the model, with leakage, tuning, kick and wake phase measured on the schematic.

`BOXELDER_SPICE_PROCESSES=1 make relock CORNER=ss` on commit a04c59b, with the fll_pump's standby
cut and the retimed divider reset. Errors are from the lock point, and a positive droop or kick
raises vctrl.

| ss at | cycles (at most 40) | err_ps (at most 5) | wake phase of the worst cycles, of the worst err (ps) | leak with the ring, without (pA) | droop over 10 us (mV) | kick after 10 us, 100 us (mV) | first-sample error (ps) | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | 8 | 0.997 | 30.70, -31.80 | 3.59, -2.05 | 0.0029 | -0.067, -0.147 | -0.55 | 273.7 | 261 |
| 25 C | 9 | 1.452 | -32.53, -32.53 | 0.25, -4.30 | 0.0002 | -0.187, -0.318 | -1.28 | 263.0 | 247 |
| 125 C | 12 | 2.623 | 38.25, 38.25 | 2.51, -1.93 | 0.0020 | -0.068, -0.068 | 7.00 | 254.2 | 238 |

Both rows are met at every temperature, no phase failed an assertion or left band_used, and lock
was declared on edge 40 in every phase. The make target took 795 CPU s and 747 s of wall time, one
ngspice process at a time. The same runs also measured:

| ss at | band, vctrl | Kvco (GHz/V) | pump node less vctrl after 10 us, 100 us (mV) | sampler null, zero-charge point (ps) | held slope (mV/ps) | Gm (uS) | ring runs | wake run CPU s | div grid after the releasing reference edge (ps) |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | 19, 0.3081 V | 1.881 | -54.4, -120.2 | 17.69, 17.49 | 4.01 | 65.6 | 6 | 74.8 | 111.2 |
| 25 C | 11, 0.3679 V | 1.761 | -97.2, -191.1 | 17.45, 16.94 | 5.26 | 66.3 | 6 | 69.9 | 122.4 |
| 125 C | 3, 0.2826 V | 1.727 | 3.7, 10.0 | 18.10, 17.04 | 3.63 | 66.1 | 7 | 57.1 | 142.7 |

At 125 C the leak falls from 500.83 to 2.51 pA with the fll_pump's standby cut, the droop from
0.41 to 0.002 mV, and the slowest phase (38 ps late) settles on edge 12 where it took 14. At -40 and
25 C the cycles are those of the earlier run and err_ps is within 0.08 ps. The kick stays under 0.32 mV, and by
the arithmetic of doc/notes/standby-fll-pump-leak.md moves the ring by about 0.2 ps. The div grid
is 0.45 to 0.57 output periods after the releasing reference edge, the edge at the release, as at
tt and ff in doc/notes/divider-reset-release-phase.md.

Single runs at the other corners, each at its own corner temperature, on the same commit
(`BOXELDER_SPICE_PROCESSES=1 signoff sim signoff/boxelder.toml relock --corner tt --at temp=25`,
then ff at -40, with --out folders of their own):

| corner at | cycles | err_ps | wake phase of the worst cycles, of the worst err (ps) | leak with the ring, without (pA) | kick after 10 us, 100 us (mV) | first-sample error (ps) | div grid (ps) | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 24 | 2.252 | 39.99, 39.99 | 3.30, -3.47 | -0.103, -0.198 | 8.74 | 94.7 | 250.4 | 236 |
| ff, -40 C | 36 | 2.986 | 47.39, 47.39 | -4.61, -7.96 | -0.267, -0.514 | 16.14 | 68.2 | 267.1 | 250 |

Against the runs before the repairs (below), tt takes one cycle more (24 against 23) in its latest
phase, and ff keeps 36 cycles, with err_ps within 0.03 ps. The margin at ff and -40 C is still small.

### Before the repairs

`make relock CORNER=ss` (signoff sim -j 1 at temp = -40, 25 and 125, one run after another, on the
commit that added the ring's input to the leakage deck, before the fll_pump and divider repairs).
Errors are from the lock point, and a positive droop raises vctrl.

| ss at | cycles (at most 40) | err_ps (at most 5) | wake phase of the worst cycles, of the worst err (ps) | leak with the ring, without (pA) | droop over 10 us (mV) | first-sample error (ps) | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| -40 C | 8 | 0.926 | 30.68, -31.82 | 3.70, -2.05 | 0.0030 | -0.57 | 246.5 | 122 |
| 25 C | 9 | 1.453 | -32.53, -32.53 | 2.68, -1.89 | 0.0022 | -1.28 | 215.6 | 112 |
| 125 C | 14 | 2.739 | 38.22, -24.28 | 500.83, 496.19 | 0.4092 | 6.97 | 228.4 | 121 |

Both rows are met at every temperature, and no phase failed an assertion or left band_used. Lock
was declared on edge 40 in every phase. The same runs also measured:

| ss at | band, vctrl | Kvco (GHz/V) | first-sample error from the held value (ps) | sampler null, zero-charge point (ps) | held slope (mV/ps) | Gm (uS) | ring runs | wake run CPU s (12.05 ns) |
|---|---|---|---|---|---|---|---|---|
| -40 C | 19, 0.3081 V | 1.881 | -0.73 | 17.68, 17.52 | 4.03 | 65.6 | 6 | 74.4 (third guess) |
| 25 C | 11, 0.3679 V | 1.761 | -1.68 | 17.45, 16.94 | 5.26 | 66.3 | 6 | 52.8 |
| 125 C | 3, 0.2826 V | 1.727 | 6.71 | 18.10, 17.04 | 3.62 | 66.1 | 7 | 50.7 |

The wake lands within 7 ps of the zero-charge point at every temperature, far from the detector's null half
a period away, so the sweep of plus and minus 31 ps never comes near it. The slowest phase at 125 C
is the one that wakes 38 ps late. err_ps is set by the phase that wakes 24 ps early, whose error
decays with the filter zero's time constant (R C1 = 125 ns at ss, 31 reference cycles) and is still
2.7 ps at edge 40.

The stopped ring's input adds 4.6 to 5.8 pA to the held node at every temperature. An earlier make
relock CORNER=ss run on the commit before, without the ring in the leakage deck, gave the same
cycles (8, 9, 14) and err_ps of 0.919, 1.445 and 2.728 ps.

The leak at 125 C was almost all the fll_pump's source (doc/notes/standby-fll-pump-leak.md), and it
raised vctrl by 501 pA x 10 us / 12.24 pF = 0.41 mV in standby, about 0.7 MHz at 1.73 GHz/V. In the
model that droop moved every first sample about 0.75 ps later than the phase asked (the phase lines
of the run's log).

Two single runs at the other corners, each at its own corner temperature
(`signoff sim signoff/boxelder.toml relock --corner tt --at temp=25`, then ff at -40, with --out
folders of their own, on the same commit before the repairs; not run since):

| corner at | cycles | err_ps | wake phase of the worst cycles, of the worst err (ps) | leak with the ring, without (pA) | first-sample error (ps) | band, vctrl | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 23 | 2.255 | 39.99, 39.99 | 4.92, -2.03 | 8.74 | 8, 0.3217 V | 218.3 | 112 |
| ff, -40 C | 36 | 3.013 | 47.39, 47.39 | -4.59, -8.07 | 16.14 | 10, 0.3735 V | 230.2 | 116 |

Both rows are met there too, but at ff and -40 C the margin is small. The wake lands 16 ps late
there, so the late end of the sweep is 47 ps after the zero-charge point, and that phase takes 36
of the 40 cycles, where the early end (-15 ps) takes 7. A wake that lands later still, through
mismatch or supply, would take longer. How far the wake phase moves with mismatch and supply has
not been measured.

## Cost

A run costs 254 to 274 CPU s in the make relock CORNER=ss run above (216 to 247 s before the
repairs, with the machine less loaded), against the 100 s a run that the 5-minute share a corner
allows. The bench prints measure_cpu_s (the transistor runs, 239 to 260 s), model_cpu_s (the 16
phases, 13 to 15 s), cpu_s and wall_s. Of the transistor runs, the wake run took 57 to 75 s, the
kick deck about 5 s, and the six or seven ring runs about 7 s each. An earlier probe run at ss and
125 C timed the block decks one by one: dz_pfd 66 s, gm_pump 55 s, null comparator 15 s, leakage
1.1 s, fll_pump 0.1 s. The probe script was not committed.

The bench is still over its share by a factor of about 2.6. Nothing in benches/relock.py was cut:
the ring runs, the wake run and the 16 phases carry figures that the relock rows rest on, and the
shorter variants we could think of (fewer transfer edges in the wake run, fewer tuning points)
would change them without a run to show by how much. The dz_pfd, gm_pump and null comparator decks
are model/fit.py's (measure_pfd, measure_pump and measure_null, called as they stand), and they are
about half of the cost. In the relock scenario the model uses the PFD's window_wide and offset for
lock_detect and its dead zone and window only during the warm start, and the pump only at code 2,
but the fit's schema needs every entry, so a saving must come from cheaper decks there:

- measure_pump runs 15 held levels (60 ns) and then 8 separate 3 ns transients, each with its own
  operating point, for the pulse widths. The widths could be read in the level transient by
  stepping the code pins on later reference edges.
- measure_pfd runs the 30 comparisons of benches/dz_pfd.sp (46.2 ns at a 2 ps step). The dead zone
  takes four of them; the window thresholds take 26 at 20 to 30 ps spacing, of which only the steps
  next to each threshold decide it.

## What is not covered

- The wake run starts the ring from pll_ctrl's ring_en through a kit inverter, as the loop deck
  does. pll_core has no copy of the sampler's clock path in front of the ring's start, so the wake
  phase is what the present circuit gives.
- The divider delay is measured without the lane inputs on CK0. At ss and 125 C the wake run reads
  141.1 ps where the model bench's fit (whole pll_core with lanes) reads 165.9 ps. It acts in the
  model only through dz_pfd's 440 ps window.
- On transistors the first pumped pulse is cut short by 1 to 5% (170 of 172 ps at 125 C, 247.6 of
  260.4 ps at -40 C), because pump_en rises after the sampling edge. The model pumps a full pulse.
- tt and ff have been run at their own corner temperature alone (above), not at the other two.
- model/divider.sv still restarts on the first CK0 edge after div_rst falls. The transistor
  divider now samples the release on the next CK0 falling edge and keeps the grid of the rising
  edge before it (doc/notes/divider-reset-release-phase.md), and the loop bench's behavioural
  divider (benches/behavioural.lib) is the old rule too.
- The kick deck holds the reference low, as the leakage deck does, where in standby the reference
  keeps running into the samplers and the gm_pump. The stopped ring's input is not on its vctrl.
- At -40 and 25 C the pump node is still drifting after 100 us of standby (0.02 to 0.54 mV/us at
  vmid), so a longer standby can give a larger kick there than the one measured.
