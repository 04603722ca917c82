# Tuning gain sagged at the bottom of the window after the long mirrors

With the ring's mirrors made long for matching, the fine mirror (Nfine_bias and the four Nfine) first
took the tails' length and density, 500 nm at about 1 uA a fin. The ring bench at ss then gave
kvco_min, kvco_mean and kvco_max of 1.404, 1.787 and 1.957 GHz/V over the middle 80% of the window,
21.4% below the mean at the bottom, where the first cut had 9.8%.

## Cause

The reference devices of the steering pairs (Nref1 to Nref4) drain into fine_sum, the gate of the fine
mirror. A 500 nm lvt diode at about 0.7 uA a fin sits near 0.41 V at ss (device table of the gm/ID
sweep below), while the common source of the lowest pair sits one weak-inversion Vsg above ref1,
about 0.21 V + 0.08 V = 0.29 V. The lower pairs' reference devices were left with no source-drain
voltage, so their share did not reach the sub tails at the bottom of the window.

## Fix

The fine mirror is now 200 nm long at up to 0.34 uA a fin (Nfine_bias 384 fins). In single runs of the
ring bench's deck at ss, band 3 (schematic), fine_sum fell to 0.185 V, the lowest pair kept
0.289 - 0.185 = 0.104 V, and the gain over the lowest step of the sweep rose from 1.41 to 1.62 GHz/V.
The fine current is at most a tenth of a stage's current, so the shorter mirror adds little to the ring
current's sigma (0.18 to 0.31% of it, doc/notes/ring-matching.md). The ring bench at ss now gives
1.521, 1.761 and 1.855 GHz/V, 13.6% below the mean at the bottom.

The gm/ID sweep is a single op of lvt diodes at 40 nm, 200 nm, 500 nm and 1 um and 0.25 to 4 uA a
fin, run at tt, ss and ff while sizing. It is not a bench of the project.
