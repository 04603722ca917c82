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

## Results

`signoff sim` of benches/divider.sp at each corner's own temperature (tt 25 C, ss 125 C, ff -40 C)
and wire factor, schematic, on commit 20b2a84. The configuration lists no block decks, so the runs
used one that includes signoff/boxelder.toml and adds the deck. Every case kept the grid of the clk
edge at the release (edge index 0), including the four cases 40 and 75 ps either side of it, and
every ratio from 14 to 19 and at the corner's top frequency was exact within 2e-4. The figures of
the loop's case (N = 16, 4 GHz, release within 9 ps of a clk rising edge):

| corner, wire | release after the clk edge (ps) | first div edge (ps, periods) | first edge on the grid (ps, periods) | clk_to_div_ps | power_uw | CPU s |
|---|---|---|---|---|---|---|
| tt, 1 | -2.0 | 233.7, 0.935 | 4095.1, 16.380 | 71.4 | 17.8 | 218 |
| ss, 1 | -2.6 | 267.8, 1.071 | 4122.7, 16.491 | 97.0 | 15.4 | 203 |
| ff, 1 | -0.4 | 209.4, 0.838 | 4075.6, 16.302 | 54.5 | 21.6 | 203 |
| tt, 2 | -6.6 | 258.6, 1.034 | 4114.2, 16.457 | 85.8 | 22.0 | 219 |
| ss, 2 | -8.5 | 303.4, 1.214 | 4150.4, 16.602 | 118.7 | 19.4 | 205 |
| ff, 2 | -4.0 | 227.0, 0.908 | 4088.9, 16.356 | 64.2 | 26.2 | 214 |

The first edge on the grid is 16 output periods after the clk edge at the release, plus clk_to_div,
at every corner and wire factor. The same bench on the previous netlist at tt (179 CPU s) kept the
grid of the edge at the release when the release came 1.6, 42 and 77 ps before it, and of the next
edge when the release came 38 and 73 ps after it, with clk_to_div_ps 70.9 and power_uw 14.7. The
retiming flip-flop, clocked every cycle, adds about 3 uW.

The relock bench's wake run on the new divider (`BOXELDER_RELOCK_PART=wake`, schematic, 107 to
113 CPU s a run, commit b891351) puts the first counted div edge, less one reference period, this
far after the releasing reference edge (div_grid_ps), against the first div edge of the previous
netlist (counted on the grid then) in the runs above:

| corner at | before (ps) | after (ps) | difference (ps) |
|---|---|---|---|
| tt, 25 C | 345.2 | 94.7 | 250.5 |
| ss, 125 C | 389.9 | 142.7 | 247.2 |
| ff, -40 C | 318.7 | 68.2 | 250.5 |

Without the lane inputs all three corners had counted the edge after the release before, and now
all three count the edge at the release, one output period (250 ps) earlier. The loop bench, which
prints where div falls in the dz_pfd windows with the lanes on CK0, has not been run on the new
divider. If its ss run counted the edge at the release before (13.3 ps from the centre), the new
divider should put div within a few ps of 13.3 ps, 247.2 - 250 = -2.8 ps and 249.2 - 250 = -0.8 ps
of the centre at ss, tt and ff, plus the change of clk_to_div (0.4 ps at tt).
