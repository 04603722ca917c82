# The loop slips cycles from a preset 21 MHz off

The first closed-loop run on transistors (bench loop_full at tt, N = 16, 28 reference cycles, preset
band 8 at vctrl 0.416 V) did not lock. The sampler phase error grew by 21 ps every reference cycle and
wrapped every 11 cycles, so the ring ran about 0.5% (21 MHz) fast. The pump kicked vctrl the right way
on every sample (down for a late sample, up for an early one), but over a whole slip the pull averages
out, and vctrl moved only 4 mV in 28 cycles. count_err was 1.

The preset was taken by straight-line interpolation between the two ends of the band's control window.
The fine steering is two weak-inversion pairs at vdd/2 +/- 60 mV, so the tuning curve is not straight and
its gain peaks near those points (1.67 GHz/V against a window average of 1.23). An error of 21 MHz is
beyond what the sampling loop pulls in, which is the case the plan's second reading raised for the
acquisition handover (C1).

The fix is to preset from the tuning curve itself, by bisection on vctrl within the band to well under
the sampling loop's pull-in range, or to let the helper (fll_en) acquire before the gm pump takes over.
Neither has been run yet.
