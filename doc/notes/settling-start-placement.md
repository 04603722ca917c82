# The settling run at ff started 25 ps from the crossing, not 40

The loop bench places the settling run's first held point 40 ps after the locking crossing. A short
open-loop run of the settling core reads the first sample, and the first reference edge is moved by
what is missing. On the clean-clone CI run of 131c45d the settling run at ff started at 25.23 ps, so
its settling figure came from a step 37% smaller than the one it names.

## Cause

The start run at ff held its first sample high on the slope, and its reading stopped at the end of
the slope, 62.50 ps (a quarter of the 250 ps ring period). The sampler's hold kicks the isolation
output toward zero from the sampling instant, so the slope never reaches the value that was held:

| start run at ff, first edge 2.000 ns | value |
|---|---|
| isolation output, highest before the kick (34 ps after its crossing) | 0.1274 V |
| held value | 0.1284 V |
| held error read | 62.50 ps (end of the slope) |
| error at the sampler's clock edge | 55.61 ps |

The one correction moved the edge by 40 - 62.50 = -22.50 ps. The real held point lay at about
55.61 - 7.43 = 48.2 ps, where 7.43 ps is the skew of the clock edge after the held point in the
settling run itself (32.66 - 25.23 ps). The run therefore started near 48.2 - 22.5 = 25.7 ps, and
25.23 ps was measured. At tt the same start run read 46.32 ps inside the slope, and its run started
at 40.57 ps.

A first repair repeated the start run with the correction, and at ff all four tries read 62.50 ps
(clock-edge errors 49.88 and then 41.04 ps), so it stopped the bench. The reading, not the
placement, was at fault.

## Fix

- measure.lock.held_phase_error reads a held value that lies above everything the kicked slope
  reaches on the slope one ring period earlier, which no sample disturbs. Only values that were read
  as the end of the slope change. On the four tries above it reads 42.35 and 34.12 ps.
- The placement repeats short runs of the settling core, at most four, until the first held point
  lies within 0.5 ps of 40 ps. A reading at the end of the slope is moved by its clock-edge error
  less the preset run's skew, two readings inside the slope by a secant, and one by its own error.
- The settling run fails when its first error lies more than 4 ps from 40 ps either way, and the
  bench prints that start error (settling_start_err_ps) and the placement's readings.
