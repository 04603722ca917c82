# Run time of the whole transistor loop

The whole loop deck (pll_core and sixteen lane loads) now costs about 7 s of CPU for each
simulated ns at every corner, against 13 to 18 s before. Three changes give it:

- The dz_pfd uses hand-written static flip-flops in place of four DFFASRHQNx1 cells, whose
  extracted RC made up most of their cost. The edge flip-flops have 18 devices and the flag
  flip-flops 18, with one shared clock inverter.
- Every lane load is lane_load, which has the same eight devices as INVx4_ASAP7_75t_R and its
  extracted capacitance lumped into three capacitors. Its input charge over a full swing is within
  0.06% of the kit cell's at tt, ss and ff (2.30, 2.16 and 2.51 fF).
- Transient runs use KLU (`.options klu`). Its operating point is also faster. KLU breaks .noise,
  so noise decks keep Sparse.

The deck shrank from 6345 to 2886 equations. The loop bench uses all three.

## Measurement

Every figure comes from the same 3 ns open-loop profile, made with a copy of the loop bench's deck
outside the repository: vctrl forced to vdd/2, band 12, N = 16, ring started, reference edge at
0.5 ns, divider released at 1.0 ns, trap, rshunt 1e10 with the bias and ring nodesets, one thread.
CPU is ngspice's user time. The transient column leaves out the operating point, which a long loop
run pays once. Other workers shared the machine. The profiling script was not committed, so the
loop bench's own figures (transistor_cpu_s_per_ns, and cpu_s_per_ns of make loop) are the ones the
README quotes.

| corner | change | equations | total CPU s/ns | transient CPU s/ns |
|---|---|---|---|---|
| tt | none | 6345 | 18.0 | 13.4 |
| ss | none | 6345 | 15.8 | 13.0 |
| ff | none | 6345 | 17.0 | 13.5 |
| tt | lane_load only | 5129 | 17.0 | 11.9 |
| tt | dz_pfd flip-flops only | 4102 | 12.8 | 9.8 |
| tt | KLU only | 6345 | 11.7 | 10.6 |
| tt | all three, 2 ps | 2886 | 7.8 | 6.9 |
| ss | all three, 2 ps | 2886 | 7.9 | 7.2 |
| ff | all three, 2 ps | 2886 | 8.1 | 7.1 |
| tt | all three, 3 ps | 2886 | 6.0 | 5.4 |
| ss | all three, 3 ps | 2886 | 5.8 | 5.2 |
| ff | all three, 3 ps | 2886 | stopped at 2.01 ns | |
| tt | all three, 4 ps | 2886 | stopped at 2.03 ns | |

The earlier figure of 32 s per ns was taken with five other runs on the machine.

## Maximum step

A 2 ps step runs at every corner. A 3 ps step ran the tt and ss profiles to their end but stopped
with "timestep too small" at 2.01 ns at ff, and a 4 ps step stopped at 2.03 ns at tt (ngspice
names ref_pad, as in doc/notes/kit-gate-current-step.md). The four clocks now carry the lane_load inputs, so the phase
lines are realistically loaded; the node that fails at 4 ps was not isolated. The loop bench should
keep 2 ps until a 3 ps step has run a whole closed-loop run at every corner.

## dz_pfd figures

From benches/dz_pfd.sp, before (kit flip-flops) and after:

| corner | dead zone (ps) | ref copy centre (ps) | outside late / early (ps) | outside_wide late / early (ps) | power (uW) |
|---|---|---|---|---|
| tt before | 103.1 | 108.1 | 150 / 150 | 440 / 440 | 4.65 |
| tt after | 101.9 | 106.0 | 150 / 130 | 440 / 440 | 2.53 |
| ss before | 72.6 | 145.1 | 170 / 90 | 440 / 440 | 4.20 |
| ss after | 96.9 | 141.6 | 170 / 110 | 440 / 440 | 2.22 |
| ff before | 121.7 | 82.2 | 130 / 170 | 440 / 440 | 5.54 |
| ff after | 102.1 | 82.7 | 110 / 150 | 440 / 440 | 3.09 |

The flags are read on a 20 ps grid, so a flag figure is the first grid error at which it is set.
The faster flip-flops shorten the reset time, so the dead-zone gate loads went from 24 to 14 fins
and the far-window loads from 24 to 30 fins to hold the thresholds. The dead zone now varies less
over the corners than before, because the reset time no longer carries the kit cell's RC.

The operating point still needs rshunt 1e10, which the loop bench raises out of the way once the
transient has started (doc/notes/loop-operating-point.md).
