# The loop slipped cycles from a preset 21 MHz off

The first closed-loop run on transistors (bench loop_full at tt, N = 16, 28 reference cycles, preset
band 8 at vctrl 0.416 V) did not lock. The sampler phase error grew by 21 ps every reference cycle and
wrapped every 11 cycles, so the ring ran about 0.5% (21 MHz) fast. The pump kicked vctrl the right way
on every sample (down for a late sample, up for an early one), but over a whole slip the pull averages
out, and vctrl moved only 4 mV in 28 cycles. count_err was 1.

The preset was taken by straight-line interpolation between the two ends of the band's control window.
The fine steering is two weak-inversion pairs at vdd/2 +/- 60 mV, so the tuning curve is not straight and
its gain peaks near those points (1.67 GHz/V against a window average of 1.23). An error of 21 MHz is
beyond what the sampling loop pulls in.

## Fix

The loop bench now searches on the transistor ring itself, in open-loop runs of the whole pll_core with
vctrl forced. Two probe bands at the middle of the window give the band step, the nearer of the two
bands either side of the target at mid-window is kept (as the band search would), and vctrl is then
found by false position on the measured points until the ring is within 1 MHz of N x 250 MHz. At tt
this takes eight open-loop runs and lands on band 8 at 0.3987 V, 7 kHz from 4.0 GHz in its own run
(benches/loop.py, tt, schematic). Band 8 runs 3.928 GHz at mid-window, and the local gain at the preset
is 1.52 GHz/V.
