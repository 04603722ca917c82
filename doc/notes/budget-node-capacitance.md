# Node capacitance read against the wrong free-run instant

The budget prints the ring node's capacitance C_node, and from it q_max = C_node V_max, Gamma_rms and
Gamma_dc. C_node is the kick's charge over the step it leaves on ph0p, read 2 ps after the kick's
centre as the kicked run less the free run at the same instant. rj_ps does not use it, since the
noise is shaped by the sensitivity per charge (rad/C), so only those four printed figures were
affected.

## Cause

The kicked ring runs ahead of the free one by the earlier kicks' shifts (up to 1.82 ps at ff), and
ph0p slews at up to 2 pi x 4 GHz x 0.157 V = 3.9 mV/ps there. A 1 ps lead alone therefore moves ph0p
by up to 3.9 mV, against the 0.5 fC / 150 fF = 3.3 mV that a kick leaves. The per-kick values
scattered from -22 to 234 fF (10th to 90th percentile) at ff, and the median read low.

## Fix

The free run is read later by the kicked ring's lead at the crossing one cycle before the kick. A
synthetic ring whose kicked copy is a time-shifted free wave plus a known charge step on both nodes
gives C_node within 1e-4 this way, and 2.6% high the old way (tests/test_budget_kicks.py).

On the saved runs of the model bench at c40d695 (20 main kicks, schematic) the median moves:

| corner | old read (fF) | new read (fF) | new read, 10th to 90th percentile (fF) |
|---|---|---|---|
| ss | 111.4 | 151.7 | 125.8 to 186.8 |
| ff | 149.0 | 237.1 | 151.3 to 331.0 |

The remaining spread comes from the ring's own response within the 4 ps pulse and from the
reference edges (doc/notes/budget-kick-reference-edges.md), so C_node and the figures drawn from
it are known to about 20%.
