# Divider models restarted one CK0 edge away from the transistors

After the transistor divider took div_rst on the clk falling edge (divider-reset-release-phase.md),
both models still restarted on a rising edge, each by its own rule:

- model/divider.sv counted the first CK0 rising edge after div_rst fell as the grid's edge 0, with
  the first div edge DIVIDER_DELAY after it.
- bhv_divider (benches/behavioural.lib) held its count at 0 until div_rst fell, so its first div
  edge came on the N-th rising edge after the release, on the grid of the last rising edge before it.

The transistor divider releases its internal reset on the first clk falling edge after div_rst
falls. The rising edge before that falling edge is edge 0, the first div edge follows the release
itself, and every later one is N periods on from edge 0. A release anywhere from half a period
before a rising edge to half a period after it keeps that edge's grid. Each old rule agreed with
this on one side of the rising edge only: the SV model put div one period late when the release came
just after the edge (the loop's case at tt and ff), and bhv_divider one period early when it came
just before it.

## Fix

Both models now follow the transistor rule:

- model/divider.sv asserts its internal reset with div_rst and releases it on the next CK0 falling
  edge. It then stands one edge after its wrap with div high, so the first div edge comes
  DIVIDER_DELAY after that falling edge and the grid counts from the rising edge before it. Every
  change of div, reset included, now goes through the same delay.
- bhv_divider takes div_rst into a flip-flop on the inverted clk (set while div_rst is high), and its
  internal reset is div_rst or that flip-flop. div is its count's old output gated by the released
  reset, so the count's old arming flip-flop is gone. The grid path (flip-flop, NOR, AND, bridge) is
  unchanged, so the loop bench's MODEL_DIVIDER_DELAY still holds.

## Check

tests/test_divider_model.py runs the SV model on the hand-written fit (DIVIDER_DELAY 108 ps) at
4 GHz. A release 2, 60 and 120 ps either side of a rising edge at 1100 ps gives the first div edge at
1100 + 125 + 108 = 1333 ps and the grid at 1100 + 16 x 250 + 108 = 5208 ps. A release 2 ps after the
falling edge moves both one period later. N = 14 and 19, a change from 16 to 19 while counting and a
second reset are covered too. On the old model ten of the fourteen cases fail.

tests/test_bhv_divider.py runs tests/cases/bhv_divider.sp (ngspice, 0.6 CPU s, a 4 GHz clock with
20 ps edges through 1 kohm, the fitted divider's extra delay set to 34.3 ps so that clk to div is
the transistor's 71.4 ps at tt). The clk edge at the release is 23.6 ps after the reference edge, as
in the transistor bench (4095.1 - 4000 - 71.4 = 23.7 ps). From the reference edge:

| release from the clk edge (ps) | first div edge (ps, periods) | grid edge (ps, periods) |
|---|---|---|
| -1.9, +4.1, -58.9, +61.1 | 225.1, 0.900 | 4095.1, 16.380 |
| +131 (after the falling edge) | 475.1, 1.900 | 4345.1, 17.380 |
| transistor at tt, -2.0 | 233.7, 0.935 | 4095.1, 16.380 |

The same deck on the old library (0.65 CPU s) put the first div edge on the grid at 3845.1 ps (15.380
periods) for the releases before the edge, one period early, and at 4095.1 ps for those after it and
for the release after the falling edge, where the transistor divider is at 4345.1 ps.

`signoff sim signoff/boxelder.toml loop_behavioural --corner tt` (the behavioural loop, a design aid)
printed the same figures with the old and the new library (lock_err_ps 1.6, count_err 0, the last div
edge at 274.05 ns), in 42.6 and 46.7 CPU s.

The model scenarios were run on the committed fits (model/fits) with the old and the new
model/divider.sv, through model/run.py: step_tb (48 cycles), relock_tb at 4 wake phases over plus
and minus T/8 with no kick, and every case of benches/logic.py (run_cases). The step and relock
outputs are identical, cycle for cycle. Every logic case keeps its verdict (125 failures before and
after, all in the three ramp cases), and acquisition lengths move by a few cycles (up to 205 cycles
in the loss case at tt and 189 in drift_out at ff), because the FLL helper sees the new first edge
and grid while the ring is off frequency. The whole set took 508 CPU s before and 493 CPU s after.

## First comparison after a wake

In the step scenario the release comes 10 ps before a model CK0 rising edge, so the grid does not move, but
the first div edge now comes half a period later than before. In the step scenario (model, committed
fits) the first dz_pfd comparison after the wake now finds div this late against the delayed
reference:

| corner | before (ps) | after (ps) | pfd.window (ps) |
|---|---|---|---|
| tt | 15.5 | 140.5 | 140 |
| ss | 39.9 | 164.9 | 140 |
| ff | 7.9 | 133.0 | 130 |

outside is therefore set for that one comparison at every corner, and outside_wide (440 ps) is not.
The transistor divider's first edge comes 8.8 to 20.1 ps later still, so it does the same. The
comparisons after it are back on the grid (17.4 and 19.3 ps at tt).

## Limits of the models

The first div edge of the transistor divider comes later after the falling edge than a grid edge
after a rising edge, because the release passes the retiming flip-flop and the reset gates. From the
divider bench figures (clk edge at the release = grid edge - 4000 ps - clk_to_div):

| corner | clk edge (ps) | first edge after the falling edge (ps) | clk_to_div (ps) | difference (ps) |
|---|---|---|---|---|
| tt | 4095.1 - 4000 - 71.4 = 23.7 | 233.7 - 23.7 - 125 = 85.0 | 71.4 | 13.6 |
| ss | 4122.7 - 4000 - 97.0 = 25.7 | 267.8 - 25.7 - 125 = 117.1 | 97.0 | 20.1 |
| ff | 4075.6 - 4000 - 54.5 = 21.1 | 209.4 - 21.1 - 125 = 63.3 | 54.5 | 8.8 |

The fit holds one divider delay, so the SV model's first edge is 8.8 to 20.1 ps early, and
bhv_divider's (5 ps of clock inverter in its release path) 3.8 to 15.1 ps early. Only the first
dz_pfd comparison after a release sees that edge.

Both models apply the rule to their own CK0, which is the ring's crossing (SV model) or the fitted
buffer's output, while the transistor divider sees the buffered CK0, about one buffer delay later
(36.8, 55.8 and 29.2 ps at tt, ss and ff). A release that falls less than that after a model CK0
falling edge restarts one period earlier in the model than on transistors. In the SV model's lock
the release comes on the reference edge and CK0 rises sampler.delay - sampler.null after it (28.2 -
11.9 = 16.3 ps on the tt fit, 17.6 and 15.8 ps at ss and ff), so the release is about 109 ps after
a falling edge and clear of that window.
