# Trap stops on the loaded ring at a 3 ps step

With ring_vco driving its eight d2c buffers, a transient with `method=trap` and a 3 ps maximum step
stopped shortly after ring_en rose, with "timestep too small" reported on an unrelated bias node. The
ring alone, or the ring with only the samplers, ran at 3 ps. The same deck ran at a 2 ps or 1 ps
maximum step, and with gear at 3 ps. The frequencies at 1 ps and 2 ps agreed to 0.03%.

We did not isolate the cause. The ring benches use trap with a 2 ps maximum step. At ff (-40 C) one
run (band 12 at the top of the window) still stopped at 2 ps, so the ring bench repeats such a run
at 1 ps. A deck that holds the ring and its buffers at a larger step should be checked for this
failure first.
