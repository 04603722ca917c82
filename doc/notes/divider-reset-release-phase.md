# First div edge after reset depended on the clk level, then on the corner

## Release while clk was high

With reset applied only on the flip-flop outputs, the prescaler's first and second TSPC stages kept
computing the next state during reset. When div_rst fell while clk was high, the output stage took
that next state at once, and the first div edge came one clk edge earlier than when div_rst fell
while clk was low.

Reset then also acted on the input of flip-flop b (next b = a and not div_rst), which made state 100
a fixed point of the prescaler, and the first div rising edge always followed the first clk rising
edge after the release.

## Release on a ck0 rising edge

In lock the loop bench's transistor run put div 247.2 ps (tt) and 249.2 ps (ff) after the centre of
the dz_pfd windows, one output period, and 13.3 ps after it at ss. pll_ctrl releases div_rst on a
reference edge, and the ring's phase against that edge is fixed by lock, so the release always lands
at the same place in the ck0 cycle. The relock bench's wake run (the same ring start, samplers,
buffers and divider, without lane inputs) measured where (`BOXELDER_RELOCK_PART=wake`, schematic,
about 100 to 160 CPU s a run, commit 0462545 with the release figures added):

| corner at | release after the reference edge (ps) | next ck0 edge after the release (ps) | ck0 edge before the release (ps) |
|---|---|---|---|
| tt, 25 C | 46.3 | 231.0 | 250 - 231.0 = 19.0 |
| ss, 125 C | 55.9 | 244.8 | 250 - 244.8 = 5.2 |
| ff, -40 C | 41.2 | 225.3 | 250 - 225.3 = 24.7 |

The release falls within 25 ps of a ck0 rising edge at every corner, and with the lane loads the
edge moves a few ps later still, so the first rising edge after the release was the one at the
release (ss in the loop) or the next (tt and ff). The rule "first rising edge after the release"
put the race exactly where the loop releases.

## Fix

The divider now takes div_rst into a TSPC flip-flop clocked on the clk falling edge (clk_n), half a
period from the rising edge at the release. The internal reset is div_rst or that flip-flop, so it
still asserts at once, which matters because the ring stops in standby, and it releases a few ps
after the first falling edge that sees div_rst low. The release then always comes in the clk low
phase, about 100 ps before the next rising edge at 4 GHz, and the first stages have settled on the
reset state by then whatever they computed during reset.

Released a half period late, the divider would count one edge later than the edge at the release.
Reset therefore holds the state one edge after 100/00: the prescaler at 110 and the counter at 00
with pre_b held low, so pre_b rises as reset is released and steps the counter to 10
(doc/notes/divider-counter-reset-state.md). In lock div keeps the grid of the ck0 edge at the
release, as at ss before. The first div edge now follows the internal release itself, about 230 ps
after the reference edge at 4 GHz, and every later one comes N edges apart on that grid.

benches/divider.sp releases div_rst 10 ps after a reference edge through a kit INVxp67, as the loop
bench's pin drivers do, with a clk rising edge placed within a few ps of the release (the loop's
case) and, at 4 GHz, 40 and 75 ps either side of it. It prints the clk edge whose grid div keeps,
counted from the edge nearest the release modulo N (first_edge_index_min and _max, 0 when the edge
at the release is the one counted), and the first div edge and the first one on the grid from the
reference edge in ps and output periods.
