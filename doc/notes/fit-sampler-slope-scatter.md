# Sampler slope in the fit moves with the ring's start phase

The fit reads the sampler's slope from 16 points of its transfer run, one every 15.6 ps of the ring's
period, and fits a cubic to the points within reach of the null. Where those points fall against the
null depends on the phase at which the ring starts. The ring's start buffer (analog/ring_vco.sp)
moved that phase, and with it the slope, although the sampler did not change.

Figures from the model bench (`signoff sim signoff/boxelder.toml model --corner C`, schematic block
runs), before on 7b25f0a, after on b125690 (the runs that wrote model/fits):

| corner | sampler slope before (mV/ps) | after (mV/ps) | bw at code 2 before (MHz) | after (MHz) | rj_ps before | after |
|---|---|---|---|---|---|---|
| tt | 6.360 | 5.186 | 12.848 | 10.479 | 3.810 | 4.305 |
| ss | 5.035 | 5.057 | 9.900 | 9.938 | 3.749 | 3.721 |
| ff | 5.303 | 5.870 | 10.374 | 11.218 | 4.676 | 4.496 |

The held value swings about plus and minus 0.193 V at tt. A sine of that amplitude over a 250 ps
period has a largest slope of 0.193 V x 2 pi / 250 ps = 4.85 mV/ps, so the earlier 6.36 mV/ps at tt
was most likely the cubic bending through points that lay unevenly about the null, and the new 5.19 mV/ps is
closer to what the transfer's shape allows. The jitter row at tt, met before at 3.810 ps, now reads
4.305 ps against its 4 ps, because the lower slope lowers the bandwidth and the loop suppresses less
of the ring's noise.

## Fix, not made yet

The relock bench had the same scatter and now fits a sum of the first, third and fifth harmonics
through the transfer's points (doc/notes/relock-transfer-fit.md). The fit should read its slope the
same way, from all 16 points, so that the slope no longer depends on where the points fall. That
changes pm_deg, bw_mhz and rj_ps at every corner and needs its own before and after runs.
