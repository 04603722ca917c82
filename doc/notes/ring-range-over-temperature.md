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
inversion has a current noise near 2qI, which grows against I as I falls. So the resistor went
to 650 ohm, and the follower, both mirror devices and Nib are four times as wide. Every band
current stays where it was (band 0 at 0.2 V at ff and 125 C ran 2.9258 GHz against 2.9254 GHz),
while the noise power of those devices against the ring current falls by four. `make model` on
ea38db4 then gave rj_ps of 3.294, 3.781 and 3.165 ps.

At 650 ohm the relock bench (`signoff run` on e074cfe) took 41 cycles at tt and 125 C with err_ps
5.023 ps, where the old bias gave 39 cycles and 4.614 ps. Hot, the ring needs less current for
4.0 GHz, so its amplitude and the held slope fall (3.868 mV/ps against 5.900 at 25 C) and the
loop is slow. Which band and vctrl calibration lands on moves the slope a little, and with it the
cycles. `signoff sim signoff/boxelder.toml relock --corner tt --at temp=125` with the resistor at
each value:

| Rring_ref (ohm) | 600 | 625 | 650 | 675 | 700 |
|---|---|---|---|---|---|
| cycles | no value | 43 | 41 | 39 | 42 |
| err_ps | no value | 5.445 | 5.023 | 4.682 | 5.257 |
| held slope (mV/ps) | | 3.687 | 3.868 | 4.026 | 3.763 |

At 600 ohm the bench's wake kick run failed in ngspice. The resistor is 675 ohm. This meets the
relock rows at tt and 125 C by one cycle and 0.3 ps, so the margin there rests on where
calibration lands, not on the loop's gain. A pulse-width code that follows the measured gain is
the fix for that, and is not made. ff at 125 C took 59 cycles at every value.

Its mismatch, from op runs with one sigma of delvtrand on each device at the first sizing: the
reference device 0.37 to 0.45% of the current, each mirror device 0.61 to 0.98%, the feed 0.17%
and the ring core 0.05 to 0.2%, 1.1% (ss) to 1.4% (ff) in root sum square. The mirrors at four
times the fins halve their terms. Either way it is inside the 4% that the ring current is given.

## Result

`signoff run signoff/boxelder.toml` on 5e143e9 (675 ohm), ring bench at each corner's own supply:

| corner | temperature (C) | uncovered_mhz | f_low_ghz | f_high_ghz | overlap_min | band 0 bottom, band 31 top (GHz) |
|---|---|---|---|---|---|---|
| tt | -40 | 0 | 3.0052 | 5.4378 | 0.7662 | 1.7777, 6.0887 |
| tt | 25 | 0 | 3.0704 | 5.3640 | 0.7624 | 1.8697, 5.9504 |
| tt | 125 | 0 | 3.1251 | 5.2843 | 0.7020 | 2.4350, 6.2699 |
| ss | -40 | 0 | 3.1199 | 5.4163 | 0.7790 | 1.6515, 5.6983 |
| ss | 25 | 0 | 3.1169 | 5.4042 | 0.7840 | 1.7161, 5.4867 |
| ss | 125 | 0 | 3.1437 | 5.2507 | 0.7462 | 2.0938, 5.4742 |
| ff | -40 | 0 | 3.0141 | 5.5404 | 0.7532 | 1.9487, 6.7093 |
| ff | 25 | 0 | 3.0233 | 5.4789 | 0.7293 | 2.0946, 6.7158 |
| ff | 125 | 0 | 3.2077 | 5.3025 | 0.6598 | 2.8794, 7.2829 |

The preset for 4.0 GHz moved from band 7, 4 and 10 to band 15, 16 and 12 at tt, ss and ff, with
about the same ring power (5.200 mW at tt against 5.130 mW) and stage-0 amplitude (0.2886 V at tt
against 0.286 V). The ring still runs faster hot at fixed codes, mostly above 25 C: band 12 at
mid-window ran 3.728, 3.744 and 4.238 GHz at tt and -40, 25 and 125 C (one-off runs at 2.6 kohm), 13.7% over the range where
the old bias gave about 61%. A VGS/R current falls nearly linearly with temperature, while the
ring's own rise at a fixed current is steep above 25 C and small below it, so what drift is left
sits above 25 C.

The same bench at the other supply end of each corner (`signoff sim signoff/boxelder.toml ring
--corner C --at vdd=V --at temp=-40,25,125` on cb994bf, whose ring current was 4% above the
present one) covered the range in all twelve cases:

| corner, vdd | f_low_ghz at -40, 25, 125 C | f_high_ghz | overlap_min |
|---|---|---|---|
| tt, 0.665 V | 3.0281, 3.0883, 3.1369 | 5.3833, 5.3798, 5.2566 | 0.7446, 0.7436, 0.6842 |
| tt, 0.735 V | 2.9968, 3.0631, 3.0886 | 5.5604, 5.4882, 5.3823 | 0.7694, 0.7614, 0.6948 |
| ss, 0.735 V | 3.0714, 3.0761, 3.0805 | 5.5162, 5.4341, 5.3386 | 0.7937, 0.7894, 0.7444 |
| ff, 0.665 V | 3.1305, 3.1344, 3.1842 | 5.4231, 5.3486, 5.3079 | 0.7358, 0.7147, 0.6175 |

uncovered_mhz was 0 in every one.

Band 0 at the bottom of the window now runs near 1.7 GHz at ss and -40 C, so the ring bench reads
the end bands from 1.1 to 3.0 ns, where 1.1 to 2.4 ns gave only two rising crossings.
