# Ring range over temperature

The range rows bind at -40, 25 and 125 C at every corner. On 1667dae the ring bench
(`signoff sim signoff/boxelder.toml ring`, schematic) left 205.91 MHz of 3.5 to 4.75 GHz uncovered at
tt and 125 C and 908.56 MHz at ff and 125 C, with f_low at 3.7059 and 4.4086 GHz. Band 0 at the
bottom of the window ran 3.704 GHz at tt and 4.406 GHz at ff there, so no band reached 3.5 GHz, and
at ff none reached 4.0 GHz. The other seven cases were covered.

## Cause

The ring's current came from its own beta multiplier near weak inversion, I = n UT ln 8 / R, which
rises with absolute temperature. The ring itself also runs faster hot at a fixed current. Both
push the same way.

Band 0 at 0.2 V and band 31 at vdd - 0.2 V, from one-off runs of the ring bench's deck at each
corner with the temperature moved (not kept as a bench):

| corner | ring current at -40, 25, 125 C (uA) | band 0 bottom (GHz) | band 31 top (GHz) |
|---|---|---|---|
| tt | 95.0, 120.0, 154.3 | below 2, 2.446, 3.705 | 6.545, 8.006, 9.647 |
| ss | 77.5, 97.2, 120.7 | 1.730, 2.177, 3.096 | 5.942, 6.945, 7.912 |
| ff | 121.5, 153.7, 201.0 | 2.124, 2.788, 4.407 | 7.292, 9.009, 11.456 |

With the bias block replaced by a fixed 120 uA (a one-off design run, since a fixed source may not
stand in a bench), band 8 at mid-window ran 3.860, 4.112 and 5.030 GHz at tt and -40, 25 and 125 C.
So the ring alone gains 22% from 25 to 125 C, and the current's +28% over the same span adds to it.

## Fix

The ring current is now the VGS of a 256-fin NMOS over a resistor (Rring_ref), held there by a
follower and copied to the ring by a PMOS mirror. The ring core stays and feeds the reference
device 32 uA. The current falls hot and still goes as 1/R, so the loop's Gm R and the other blocks
are untouched.

The resistor was first sized at 2.6 kohm times the spread, with the ring's 256-fin input mirror,
from the two ends of the range. We took the band ends as a power of the current measured between
the runs above:

- ff, 125 C, band 0 bottom: 3.846 GHz at 150 uA and 4.407 GHz at 201 uA give an exponent of
  ln(4.407/3.846) / ln(201/150) = 0.47. For 3.3 GHz the current must be at most
  150 uA x (3.3/3.846)^(1/0.47) = 108 uA.
- ss, -40 C, band 31 top: 5.942 GHz at 77.5 uA and 6.793 GHz at 100 uA give 0.52. For 5.0 GHz
  the current must be at least 77.5 uA x (5.0/5.942)^(1/0.52) = 56 uA.

At 2.6 kohm the reference gave 82.2 uA at ff and 125 C and 75.4 uA at ss and -40 C, inside both
bounds. The whole set, from op runs of the same deck:

| corner | ring current at -40, 25, 125 C (uA) |
|---|---|
| tt | 89.0, 80.3, 66.6 |
| ss | 75.4, 68.4, 57.1 |
| ff | 110.2, 99.2, 82.2 |

That first sizing passed the ring bench, but `make model` on cb994bf gave rj_ps of 4.114, 4.711
and 3.880 ps at tt, ss and ff, where the old bias gave 4.305, 3.721 and 4.496 ps. The reference's
mirror, its resistor and the ring's input mirror (Nout_ring, Nring_ref_p, Rring_ref, Nib) were 41
to 53% of the ring's noise at 1 MHz, since every tail shares them and a mirror near weak
inversion has a current noise near 2qI, which grows against I as I falls. So the resistor is now
650 ohm, and the follower, both mirror devices and Nib are four times as wide. Every band current
stays where it was (band 0 at 0.2 V at ff and 125 C ran 2.9258 GHz against 2.9254 GHz), while
the noise power of those devices against the ring current falls by four. The ring's input
current is 226 to 440 uA over the corners and temperatures.

Its mismatch, from op runs with one sigma of delvtrand on each device at the first sizing: the
reference device 0.37 to 0.45% of the current, each mirror device 0.61 to 0.98%, the feed 0.17%
and the ring core 0.05 to 0.2%, 1.1% (ss) to 1.4% (ff) in root sum square. The mirrors at four
times the fins halve their terms. Either way it is inside the 4% that the ring current is given.

## Result

`signoff sim signoff/boxelder.toml ring` on cb994bf (the first sizing, with the same band currents), at each corner's own supply:

| corner | temperature (C) | uncovered_mhz | f_low_ghz | f_high_ghz | overlap_min | band 0 bottom, band 31 top (GHz) |
|---|---|---|---|---|---|---|
| tt | -40 | 0 | 3.0760 | 5.4497 | 0.76461 | 1.8154, 6.2416 |
| tt | 25 | 0 | 3.1380 | 5.3743 | 0.76066 | 1.9124, 6.0847 |
| tt | 125 | 0 | 3.1802 | 5.2762 | 0.70411 | 2.4762, 6.3795 |
| ss | -40 | 0 | 3.0832 | 5.4389 | 0.76973 | 1.6925, 5.8220 |
| ss | 25 | 0 | 3.0822 | 5.4311 | 0.77267 | 1.7552, 5.6218 |
| ss | 125 | 0 | 3.2005 | 5.2645 | 0.74985 | 2.1310, 5.5725 |
| ff | -40 | 0 | 3.0847 | 5.5352 | 0.75269 | 1.9952, 6.8574 |
| ff | 25 | 0 | 3.0899 | 5.4698 | 0.72785 | 2.1416, 6.8560 |
| ff | 125 | 0 | 3.0976 | 5.3945 | 0.62387 | 2.9254, 7.4087 |

The preset for 4.0 GHz moved from band 7, 4 and 10 to band 14, 15 and 11 at tt, ss and ff, with
about the same ring power (5.167 mW at tt against 5.130 mW) and stage-0 amplitude (0.2876 V at tt
against 0.286 V). The ring still runs faster hot at fixed codes, mostly above 25 C: band 12 at
mid-window ran 3.728, 3.744 and 4.238 GHz at tt and -40, 25 and 125 C, 13.7% over the range where
the old bias gave about 61%. A VGS/R current falls nearly linearly with temperature, while the
ring's own rise at a fixed current is steep above 25 C and small below it, so what drift is left
sits above 25 C.

Band 0 at the bottom of the window now runs near 1.7 GHz at ss and -40 C, so the ring bench reads
the end bands from 1.1 to 3.0 ns, where 1.1 to 2.4 ns gave only two rising crossings.
