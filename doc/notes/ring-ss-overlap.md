# Band overlap at the slow corner's lowest bands

The ring runs faster at ss (0.665 V, 125 C) than at tt. Band 0 starts at 3.28 GHz at ss against
2.44 GHz at tt, and band 31 ends at 7.65 GHz against 7.04 GHz. The bias current rises by about 7%
hot, which explains only part of it. We have not measured the swing at ss. The ss corner, not ff,
sets the low end of the range.

At ss the fine range falls to 8.3% at band 0 while the step from band 0 to band 1 is 5.8%, so those
two bands overlap by 0.30 of a fine range, below the specification's third. Every other pair that
reaches 3.5 to 4.75 GHz overlaps by 0.36 or more. Raising the offset of the band DAC would lift band
0 above 3.5 GHz at ss and lose coverage. The fix is a larger fine share (7-fin fine tails) or a
smaller band unit with a larger offset, and it has not been simulated yet.

## Fix

The four steering pairs of doc/notes/ring-tuning-gain.md steer 0.81 of the band current where the
two pairs steered 0.5, and each sub tail now takes up to 0.41 band units. At ss band 0 spans 3.328
to 3.700 GHz (11.2%) and band 1 starts at 3.521 GHz, so the two overlap by 0.48 of a fine range
(ring bench at ss). The band DAC is unchanged.
