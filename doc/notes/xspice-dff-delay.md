# XSPICE flip-flops ignore clock edges behind a 1 ns output delay

The behavioural divider first counted once every five clock edges. d_dff adds its rise_delay and
fall_delay (1 ns by default) to clk_delay, and edges that arrive while an output change is pending are
lost. Setting clk_delay alone is not enough. The model now sets rise_delay and fall_delay to 1 ps as
well, and the divider was checked at N = 14, 16, 17 and 19.
