# Trap stops on the divider bench at a 4 ps step

The divider bench with a 4.2 ps maximum step (1/50 of the 4.75 GHz clk period) stopped with
"timestep too small" on the kit clock driver, at a different time for each clk frequency. A pulse
source and a sine source behaved the same. With a 1 ps maximum step every run completed, so the
divider and dz_pfd benches use 1 ps and 2 ps.
