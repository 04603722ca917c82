# A kick on the output grid stops trap

The first kick run of the jitter budget stopped with "timestep too small" at 17.723 ns, with a step
of 2.5e-24 s and ngspice naming vctrl#branch. The kicks were placed at 1.6 ns plus whole and
fractional periods of the nominal 250 ps, so the kick at phase 0.5 after cycle 64 started at
1.6 ns + 64.5 x 250 ps - 2 ps = 17.723 ns, exactly on the 1 ps output grid of `tran 1p`. The loop
bench met the same collapse with a reference vertex on the grid (its PRE_EDGE of 0.50037 ns).

Every kick now sits 0.37 ps off the grid (FIRST_KICK = 1.60037 ns), and the pulse vertices are
written with 12 digits, so no vertex falls on a grid point. The kick-free run keeps the same vertices
with zero current, so both runs take the same breakpoints.
