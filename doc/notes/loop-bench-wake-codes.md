# Loop bench: the logic runs' operating point at the reset codes

On the redesigned ring the loop bench's transistor run disagreed with the model by 58.08% at ss
(29df357). Its error rose from 12.31 to 15.61 ps over the first pumped cycle, where the model fell to
10.18 ps. The cause was in the bench, not in the design. Every figure here is from the schematic
at ss.

## Cause

d_cosim gives every output zero until the first clock edge, so the logic runs solved their
operating point at band 0. The wrapper then wrote the preset band (4) about 60 ps into the run. The
bench set band_sum to the preset band's level by `.ic`, but the rest of the ring's bias still moved
when the band bits switched:

- ib_ring fell from 437.84 to 414.35 mV at 0.3 ns and came back by 0.5 ns.
- band_sum rose to 366.82 mV at 0.3 ns, then sat at 365.02 mV when the ring started (4.5 ns),
  0.55 mV under its level of 365.57 mV, and recovered with about 8 ns (365.31 and 365.45 mV at
  8.5 and 12.5 ns).
- tail_bias followed it, 0.65 mV high at the ring start.

The ring therefore ran fast after the wake. Its mean period in reference cycles 1, 2 and 3 after
the wake was 249.36, 249.71 and 249.94 ps against 250.02 ps settled (preset run), so 0.26%,
0.13% and 0.03% fast. In the first pumped cycle 0.13% of 4 ns is 5.1 ps, which matches the 5.4 ps
by which the transistor run (+3.3 ps) and the model (-2.1 ps) parted in that cycle.

## Check

Two copies of the start run of 1c99304 were run to 16.9 ns with the bias nodes saved. In the
second the band pins came from tie cells from the operating point on, and the `.ic` was dropped.

| figure | band written at 60 ps | band from the operating point |
|---|---|---|
| band_sum at 0, 4.5, 8.5, 16.5 ns (mV) | 365.56, 365.02, 365.31, 365.51 | 365.57 at every time |
| ib_ring at 0.3 ns (mV) | 414.35 | 437.84 |
| ring period, cycle 1 after the wake (ps) | 249.36 | 250.09 |
| ring period, cycle 2, first pumped (ps) | 249.71 | 249.95 |

With the band set from the start, the ring is 0.025% slow in the first cycle after the wake, which
is the couplings' recovery. Starting the ring from its forced state does not move band_sum or
tail_bias by more than 0.01 mV, so the wake itself needs no change in the sequencer.

Two other suspects were ruled out on the same runs:

- The pump output sits at 137 mV in standby against 291 mV on vctrl. When iso opens it shares
  charge with vctrl, which dips by 0.09 mV. At 1.897 GHz/V for about 2.5 ns that is under 0.1 ps.
- The first pumped pulse is whole. vctrl starts to rise 42 ps after the reference edge in the
  first pumped cycle and 43 ps after it in the next.

## Fix

The wrapper (benches/cosim/loop_ctrl.sv) sends each code as its difference from the code the bench
writes, and shows the written codes until the writes are done. The bench drives a set code bit
through a non-inverting bridge. The operating point, solved on all-zero outputs, then sees the
preset codes, as in a chip that was programmed long before its wake. The `.ic` on band_sum is gone.

The start run goes back to the copy of the wake steps with the codes from tie cells, since both
runs now start from the same bias. It now places the sample on the edge that enables the pump,
the first that the pump acts on, so it ends one reference cycle earlier (8.9 ns), and the
transistor run covers ten cycles from that sample.

## Settling run

The settling run's undershoot and slow return are the loop's own. The filter's zero sits near a
sixth of the bandwidth, and at ss R times C1 is 8.7 kohm x 1.2 x 10 pF x 1.2 = 125 ns, about 31
reference cycles. The model on the same fit (fit of the ss run on 1c99304, 40 ps step) undershoots
to -4.42 ps at cycle 19, is back inside 4 ps from cycle 26 and still reads -1.80 ps at cycle 59.
The settling run undershot to -5.36 ps and was inside a tenth of its step from cycle 32, so 48
cycles left its 20-cycle lock window opening before it had settled. The run now covers 56 cycles.

## Results

`signoff sim signoff/boxelder.toml loop --corner C`, one corner at a time, from the schematic.
ss ran on 2635046 and again on cc10047, tt and ff on 7cc1555. The later commits only check the
first pumped sample on the ring's crossing, and the ss rerun printed the same figures, with the
first sample 0.00 ps from where the start run put it and 1701 CPU s.

| figure | tt | ss | ff |
|---|---|---|---|
| lock_err_ps (settling run, last 20 of 56 cycles) | 1.820 | 3.342 | 0.823 |
| count_err | 0 | 0 | 0 |
| spur_dbc | -59.92 | -74.21 | -56.33 |
| edge_spur_dbc | -56.13 | -61.36 | -55.28 |
| power_mw | 11.270 | 8.082 | 15.931 |
| step_mismatch_pct (10 cycles) | 2.48 | 2.62 | 4.18 |
| settling_settled_cycle | 9 | 31 | 9 |
| transistor run, first pumped error (ps) | 17.76 | 15.44 | 20.51 |
| bench CPU s | 1620 | 1635 | 2426 |

The first pumped error lands short of 20 ps at tt and ss because the held reading bends away from
the null. At ss the reference step of 28.9 ps moved the ring's crossing by 28.93 ps against the
sample and the held reading by 24.37 ps.

## Costs

| step | CPU s at ss, 29df357 | ss, 2635046 | tt, 7cc1555 | ff, 7cc1555 |
|---|---|---|---|---|
| preset search | 345 | 285 | 310 | 431 (9 runs) |
| preset run | 281 | 76 | 66 | 82 |
| start run | 202 | 70 | 64 | 106 |
| settling placement | 22 | 12 | 8 | 21 |
| settling run | 489 | 339 (48 to 56 cycles) | 320 | 624 (3 ps) |
| transistor run | 818 | 532 | 499 | 678 |
| logic build | 23 | 20 | 17 | 20 |
| fit | 435 | 300 | 334 | 462 |
| whole bench | 2617 | 1635 | 1620 | 2426 |

The preset run at ss ended on 7 ns, on the 1 ps output grid, and stopped there at 2 ps with a
2.5e-24 s step, so it was repeated at 1 ps. The open-loop runs now end 0.37 ps off the grid. The
repeat at 1 ps also moved the preset's settled frequency by 0.63 MHz against the 2 ps search and
loop runs (preset offset -0.353 MHz at 1 ps, -0.981 MHz at 2 ps on the same vctrl). The start run
now runs the copy of the wake steps and stops one reference cycle earlier, and the transistor run
stops one cycle earlier.

The bench is still over its 18 CPU minutes. The transistor run takes 2 ps steps almost everywhere
(24710 points over 48.8 ns at ss), so a 3 ps limit would save about a quarter of it, but the ring
would then run at another frequency than the 2 ps preset, and a 3 ps step stopped at ff in an
earlier profile (doc/notes/loop-run-time.md). At ff the settling run stops at 5 ps after 6.1 ns and
runs at 3 ps (2.76 CPU s/ns).
