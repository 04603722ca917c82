# Ideal delay capacitors in the dz_pfd reverse its corner trend

We tried ideal capacitors (times c_spread) in place of the dz_pfd's MOS gate loads, sized to give
the same delays at tt. At tt the bench figures matched, but the corners moved apart:

| corner | dead zone, MOS loads (ps) | dead zone, ideal C (ps) | ref copy centre, MOS loads (ps) | ref copy centre, ideal C (ps) |
|---|---|---|---|---|
| tt | 102 | 104 | 106 | 108 |
| ss | 97 | about 135 | 142 | about 173 |
| ff | 102 | about 72 | 83 | about 68 |

An ideal capacitor grows with c_spread at ss while a gate load shrinks (58, 48 and 74 aF a fin at
tt, ss and ff on the falling half swing), and the resistor already takes r_spread, so the RC delays
spread by about 44% where the inverters they are compared with spread much less. The reference
copy then no longer tracks the buffer and divider delay that it stands for.

The ideal capacitors also did not cure the operating point of the loop deck (see
doc/notes/loop-operating-point.md), so the dz_pfd keeps its MOS gate loads.
