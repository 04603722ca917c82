# Counter stepped as the divider's reset was released

The first netlist of the retimed reset held the whole divider in the state one clk edge after
100/00: the prescaler at 110 and the counter at 10, div high. On the divider bench at tt (N = 16,
4 GHz) every ratio was exact, but the first div edge on the grid came 12.33 output periods after the
reference edge, four clk edges early, and the bench printed edge index -4 (N = 16 and 17) and -5
(N = 14, 15, 18 and 19), one prescaler cycle.

The counter is clocked by pre_b, which state 110 holds high. With its clock high during reset, the
counter's output stages were in their evaluate phase, so when the reset let go, v took its next
value (u and not v and three_step, 1) at once, about 50 ps after the release, before any clk edge.

pre_b is now a NOR of pre_bn and the internal reset, held low during reset, and the counter resets
to 00 as before. As the reset is released pre_b rises, and that edge steps the counter to 10 with
its first stages settled, so prescaler and counter leave reset together in state 110/10. The same
bench then printed edge index 0 for every case, ratios of 14 to 19 within 1e-4, and clk_to_div_ps
71.4 at 4 GHz against 70.0 ps before the change (div_rst on the counter inputs as before).
