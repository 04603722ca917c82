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
reset pulse-width code 3. The run that made each figure is named beside it. Figures not met are
marked, and each stands in signoff/pending with its reason.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| uncovered_mhz (0) | 0 | 0 | 0 | ring bench in CI (`signoff run`), schematic |
| f_low_ghz (at most 3.5) | 3.288 | 3.284 | 3.275 | ring bench in CI, schematic |
| f_high_ghz (at least 4.75) | 5.137 | 4.994 | 5.140 | ring bench in CI, schematic |
| overlap_min (at least 0.3334) | 0.507 | 0.299, **unmet** | 0.584 | ring bench in CI, schematic |
| preset band, vctrl for 4.0 GHz | 9, 0.291 V | 3, 0.342 V | 12, 0.364 V | ring bench in CI, schematic |
| Kvco at the preset point (GHz/V) | 1.67 | 1.48 | 1.26 | ring bench in CI, schematic |
| lock_err_ps (at most 5) | 121, **unmet** (not locked) | not run | not run | make loop, schematic; **pending in CI** |
| count_err (0) | 1, **unmet** | not run | not run | make loop, schematic; **pending in CI** |
| spur_dbc (at most -35) | -57.6 (not locked) | not run | not run | make loop, schematic; **pending in CI** |
| edge_spur_dbc (at most -35) | -57.4 (not locked) | not run | not run | make loop, schematic; **pending in CI** |
| power_mw (at most 20, tt) | 1.65 | | | make loop, schematic; **pending in CI** |
| pm_deg, bw_mhz, rj_ps, relock, mismatch, logic, flow | | | | not built, **pending** |

The loop figures come from one run of the loop bench at the typical corner (`signoff sim
signoff/boxelder.toml loop_full --corner tt`, the command behind `make loop`) with BOXELDER_CYCLES=28, so 28 reference cycles in place of the bench's 60. The loop did not lock: the straight-line preset left the ring 21 MHz fast, beyond the sampling loop's pull-in, and it slipped a cycle every 11 reference cycles (doc/lock_tt.png, doc/notes/loop-preset-offset.md). The spurs come from that unlocked run and from the window-average Kvco of band 8 (1.23 GHz/V), because the run stopped on a table error before its own Kvco runs; the operating point converged only with rshunt 1e10. CI does not
run it, because it takes over two hours a corner (see below), so every loop row stands in
signoff/pending until the split pair of runs that the specification allows is built. The ring figures
are those of the last CI run.

## Run time

The whole loop on transistors has about 900 devices (about 6300 circuit equations with the kit
cells' extracted RC) and needs a 2 ps maximum step, because trap stops with "timestep too small" at 3 ps
and above (doc/notes/kit-gate-current-step.md). Wall times on one thread, each ngspice run on its own
core with up to five others running beside it:

| corner | closed-loop run | source |
|---|---|---|
| tt | over 100 minutes for 64 cycles: stopped by the bench's own 100-minute limit before it ended | loop bench at tt |
| tt | about 58 minutes (ngspice) and 81 minutes for the whole bench for 28 cycles | make loop with BOXELDER_CYCLES=28 (below) |
| ss | over 66 minutes for 60 cycles: not finished when it was stopped, because at that rate it would have passed the same limit | loop bench at ss |
| ff | not measured: stops at a 2 ps step at 6 ns; the bench now falls back to 1 ps, about twice as long | loop bench at ff |

Each corner takes well over 30 minutes, so the split pair of runs (a settling run with the behavioural
ring and divider fitted at the corner, and ten reference cycles on transistors started in lock) must
stand in CI. It is not built yet. A profile of the tt deck puts 37% of the time in the dz_pfd's four kit
flip-flops with their extracted RC and 16% in the sixteen lane INVx4 cells. The ring bench takes about
8.5 minutes a corner with two runs at a time, and the whole CI run took 13 minutes on 8 cores (`bash .ci/run` on a fresh clone, ending SIGNOFF OPEN).

## Using it

Two commands serve a user:

| command | what it does |
|---|---|
| `make loop CORNER=tt N=16` | the whole loop on transistors at one corner (tt, ss or ff) and ratio (14 to 19), through `signoff sim`; prints the preset band and vctrl, lock_err_ps, count_err, spur_dbc, edge_spur_dbc, power_mw and the run's own simulated and wall time. It takes over two hours |
| `make test` | the README's test command: the unit tests of the measurement code, then `signoff run signoff/boxelder.toml` whole |

`make ring CORNER=ss` runs the tuning bench alone, and `make lock-plot` draws doc/lock_tt.png from the
last `make loop CORNER=tt` run.

The project needs the sign-off tool `signoff`, which is installed on the machine and judges every
figure against the locked limits in signoff/boxelder.limits.toml. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints. It also needs ngspice 45 with OSDI, the ASAP7 PDK under $PDK_ROOT, and Python 3 with numpy,
pytest and matplotlib (requirements.txt). `.ci/run` installs the packages and runs `make test`.

## Blocks

Every analog block is one hand-written SPICE subcircuit in analog/, with the reason for each size
beside its device. Resistors and capacitors are ideal, scaled by the corner's r_spread and c_spread.
Every local net carries 0.15 fF and every phase line 2 fF, both times the corner's wire factor.

| block | ports | function |
|---|---|---|
| ring_stage | vdd vss inp inn subp subn outp outn tail_main tail_sub | main pair from the previous stage, sub pair from the node two stages ahead, shared loads |
| ring_vco | vdd vss band4..band0 vctrl ring_en ib ph0p ph0n .. ph3p ph3n | four stages, band DAC on every tail, vctrl steering a share of the band current into the sub tails, forced start state while ring_en is low |
| bias | vdd vss ib_ring ib_samp0..3 ib_pump ib_fll vmid | constant-gm beta multiplier with start-up, vmid at vdd/2 |
| d2c_buffer | vdd vss inp inn out | differential to CMOS, 32-fin input pair; four used, four dummies on stages 1 and 3 |
| sampler | vdd vss ref inp inn ib holdp holdn | isolation stage and track-and-hold, held at the reference rising edge, with a ballast capacitor so the ring's load is the same in track and hold; one on every stage |
| null_comparator | vdd vss clk inp inn q | StrongARM and latch on the stage-2 copy's sample, high at the stable lock point |
| gm_pump | vdd vss ref holdp holdn pulse2..0 pump_en ib iout | transconductor, current pulse of coded width after each sample |
| divider | vdd vss clk divn4..divn0 div_rst div | TSPC 4/5 prescaler and swallow counter, N from 14 to 19 |
| dz_pfd | vdd vss ref div rst up dn outside outside_wide | tri-state PFD with a delayed reset, reference path delayed by a copy of the buffer and divider delay, dead zone and two windows |
| fll_pump | vdd vss up dn fll_en ib iout | 3 uA helper pump |
| loop_filter | vdd vss iout vctrl iso preset vmid | 8.7 kohm and 10 pF in series, 0.2 pF, iso switch on the pump side, preset switch to vmid |
| pll_core | all of the above | the whole analog loop with its phase lines, dummy loads and reference buffer |

## Benches

| bench | file | what it measures |
|---|---|---|
| ring | benches/ring.py | every band at both ends of the control window (64 runs a corner), ring with its buffers and samplers; uncovered_mhz, f_low_ghz, f_high_ghz, overlap_min, the preset point for 4.0 GHz and Kvco there |
| loop_full | benches/loop.py | band and vctrl for N x 250 MHz from open-loop runs of pll_core, then the closed loop on transistors from that preset with 40 ps of initial phase error for 60 reference cycles, then Kvco at the locked point (make loop; not run in CI) |
| loop_behavioural | benches/loop_behavioural.sp | the same loop on behavioural blocks with the same ports, a design aid that CI does not judge |
| block decks | benches/BLOCK.sp | one short deck for each block, run with `signoff sim` while designing |

The sampler phase error is the time from the sampling instant (the sampler's switch opening, the rising
edge of its buffered reference) back to the nearest upward zero crossing of stage 0 as it reaches the
switch through the isolation stage. The loop bench takes every figure over the last 20 whole
reference cycles. The measurement code is in measure/ and its tests in tests/.

## Documents

- doc/design_review.rst: the review of the plan and the test or run that covers each finding.
- doc/loop_design.md: loop equations and the chosen filter, pump and gain numbers.
- doc/notes/: a short note for each design failure met, with its cause and fix.
- signoff/pending: every figure not met and every part of the specification not built yet.
