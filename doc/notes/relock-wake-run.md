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

## Errors next to a sample's own crossing

The wake run first read each error against the isolation stage's rising crossing nearest the
sample, as fit.sampler_transfer does. The ss run at 125 C of
`BOXELDER_SPICE_PROCESSES=1 signoff sim -j 1 signoff/boxelder.toml relock --corner ss` on afe4c3b
(schematic) stopped there, because its last sample landed 0.29 ps ahead of a crossing and held
-149.96 mV, where the transfer point 19.04 ps ahead of its crossing held -142.81 mV. The null fit
then found no rising slope. A sample's switch charge moves the crossings of the isolation stage
that follow it, while the held value was taken before. In the 25 C run of the same command the
isolation stage crossed 14.0 to 14.5 ps after the ring (ph0p less ph0n) on the nine crossings
before the last sample, and 3.4 ps after it on the crossing 30 ps after that sample.

The bench now carries the crossing on from those at least 20 ps before the sample, at the median
of the four periods before (measure/relock.py undisturbed_errors). Re-read that way, the tables of
the same runs (ss at -40, 25 and 125 C) give:

| ss at | sample (ns after ring_en) | nearest crossing (ps) | carried on (ps) | held (mV) |
|---|---|---|---|---|
| -40 C | 3.874, the first pumped | -4.53 | -9.06 | -120.04 |
| -40 C | 4.395 | 9.76 | 12.95 | -40.01 |
| -40 C | 11.874, the last | -40.24 | -47.50 | -128.48 |
| 25 C | 3.862, the first pumped | 2.39 | -2.57 | -106.03 |
| 25 C | 11.862, the last | -33.61 | -44.17 | -165.80 |
| 125 C | 3.855, the first pumped | 1.57 | -3.07 | -92.95 |
| 125 C | 4.376 | 16.39 | 17.62 | -4.45 |
| 125 C | 11.855, the last | -0.29 | -19.66 | -149.96 |

Every other sample moved by 1.5 ps or less. The last sample moved the crossing after it much more
than the transfer samples did at the same distance, which we have not explained. Its reference
edge is the only one that stays high to the end of the run. A guard of 10 ps gave the same errors
except for the two samples whose crossing lay 10 to 20 ps before them, and 40 ps moved three more by
1.0 to 1.4 ps (one at each temperature), so 20 ps is used. The model bench's transfer (model/fit.py measure_transfer) still
reads the nearest crossing.
