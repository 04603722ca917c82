# Wake run of the relock bench

The relock bench's wake run starts the ring from its forced state through the loop bench's copy of
the wake steps (benches/cosim/wake_start.sv), with the ring, samplers, null comparator, gm_pump,
buffers and divider of pll_core and vctrl held by a source. Two things went wrong on the way.

## The first pumped sample

The loop bench's start run takes the first sample after the pump_en crossing as the first pumped
one. On the wake run at ss and 125 C, pump_en crossed vdd/2 11.7 ps after the sampler's clock edge
on the edge after the ring's start, so that rule picked the sample one reference period later.
pump_en gates the pump's pulse, which starts later than the clock edge, and the pulse on that first
edge still lasted 170 ps, where the next edge's pulse lasted 172 ps. That sample is pumped.

The bench now reads the pump's own pulse (v(xgm.pulse)) and takes the first sample whose pulse lasts
at least half as long as the pulse on the next edge. This is also what the model does, since its
pump_en rises on the edge itself. The loop bench's start run still uses the pump_en crossing, so in
its transistor run the sample one period before the counted first sample is pumped too. We have not
checked how much that moves the loop bench's start.

## Operating point at -40 C

At ss and -40 C the first two guesses found no operating point (gmin and source stepping failed on
the bias core and the ring's tails). The forced ring does not converge as readily as the running
one that the ring bench starts from. The run is now repeated with a list of guesses, as the ring
bench does: bias and ring node sets with rshunt 1e10, bias alone, then the same and no node set
with rshunt 1e9. The shunt is raised to 1e20 2 ps into the transient in every case. At ss and -40 C
the third guess converged, and the run cost 77.9 CPU s where one guess costs about 50. The bench's
CPU figure includes the failed guesses.
