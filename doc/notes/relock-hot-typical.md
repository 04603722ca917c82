# Relock misses at tt and 125 C

`signoff sim -j 1 signoff/boxelder.toml relock --corner tt --at temp=125` on main (relock figures
from the model, with leakage, tuning and wake phase measured on the schematic) gave cycles = 55 and
err_ps = 7.461, against 40 cycles and 5 ps. At tt and 25 C the same bench gave 23 cycles and 2.255 ps,
and at ss and 125 C 14 cycles and 2.739 ps.

The ring runs 0.37 %/K faster at fixed codes, so at 125 C calibration leaves band 0 with vctrl at
0.261 V, 61 mV above the window's lower end. There the loop's gain is about half of that at 25 C:

| figure | tt, 25 C | tt, 125 C |
|---|---|---|
| band, vctrl | 8, 0.322 V | 0, 0.261 V |
| Kvco (GHz/V) | 1.80 | 1.52 |
| held slope (mV/ps) | 4.97 | 3.05 |
| slope x Kvco, relative | 1 | 0.52 |

With the same pulse code the bandwidth falls by about the same factor, near 5.5 MHz, and the error
that the filter's zero leaves (R C1 = 87 ns, 22 reference cycles) decays more slowly. The phases that
wake late by 38 to 42 ps settle on edge 49 to 55, and the phase that wakes 20 ps early still holds
7.46 ps between edges 40 and 80. lock_detect declared lock on edge 40 in every phase, with the error
still up to 7 ps.

No phase failed an assertion, and the leak (566 pA from the fll_pump's node, 0.55 mV over 10 us) is
not the cause. The fix lies in the loop gain across temperature: a ring whose frequency drifts less
with temperature, so calibration at 125 C does not land on the lowest band, or a pulse-width code
that follows the measured gain (C3). Neither is made here, and the rows relock and relock_error stay
pending with these figures.
