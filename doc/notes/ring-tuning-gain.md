# Tuning gain peaked at the two steering taps

The first ring steered its fine current with two weak-inversion pairs whose taps sat 60 mV either
side of vdd/2. Each pair's step is a tanh about 2nUT wide, so the sum rose fastest at the taps and
more slowly between and outside them. At tt the gain reached 1.67 GHz/V at a tap against a window
average of 1.23 GHz/V, and the loop bench found 1.52, 1.49 and 1.39 GHz/V at its preset points at
tt, ss and ff. The loop gain then depended on where in the window the preset landed.

We now use four pairs whose taps sit evenly from 0.32 to 0.68 of vdd on one ladder (112k, three
42k, 112k). A sum of tanh steps with n = 1.15 gave a ripple of about 11% over the middle 80% of
the window at every corner for this spacing, against 35 to 50% for the old two taps. Each pair
gets 3/16 of the band current (4/16 for the top pair, below), so the steered share grew from 0.5 to
0.81 of the band current. That also widens the fine range (doc/notes/ring-ss-overlap.md).

## Top pair short of headroom

With four equal 3-fin sources the gain sagged at the top of the window. Over the middle 80% at band
8 it fell to 19% below its mean at tt and 22% below at ff (probe runs of single bands on the ring
bench's deck), while the bottom of the window held. Once vctrl passes the top tap, the top pair's
common source sits one Vsg above ref4 (about 0.48 V at tt), which leaves its source PMOS less than
0.1 V, so it leaves saturation and that pair's step is smaller than the others. The top source has
4 fins, which brought the sag to 11 to 12% at tt and ff in the same probe runs.

## Result

The ring bench prints the gain between neighbouring points of a 9-point sweep over the middle 80%
of the window at the preset band (kvco_min, kvco_max) and from end to end (kvco_mean). At tt, ss and
ff the gain stays within 15.3% below and 8.8% above its mean (1.72, 1.68 and 1.69 GHz/V), and the
figures of each corner are in the README. The mean is 40% above the planned 1.2 GHz/V, which moves
the loop's pulse-width code from 3 to 2 (doc/loop_design.md).
