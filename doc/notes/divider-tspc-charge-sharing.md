# Prescaler ignored swallow because of charge sharing in its first stage

The first divider netlist divided by 12 and 16 only: the 4/5 prescaler never took its fifth state.
In state 001 the first stage of flip-flop a was correctly low when clk rose, but c fell one clk-to-q
later and connected the charged middle of the PMOS stack to that node. The node rose to about 0.38 V
while clk was high, the precharged second stage discharged, and a was set a cycle early.

The clocked device now sits next to the node it drives in every stack (the clk PMOS next to the first
stage output, the clk NMOS next to the flip-flop output), so a holding node is never connected to an
internal stack node. After the change every ratio from 14 to 19 was exact at 4.75 GHz.
