# Temperature drift after calibration runs past the fine range

The ramp case of the logic bench (model on the committed fits) calibrates at one end of -40 to
125 C and ramps to the other at 0.005 K a reference cycle while locked. The fits' temperature
coefficient is +0.37 %/K at fixed codes, so the ring moves about 61% over the range.

| fit | from, to (C) | held until (C) | vctrl held (V) | window (V) | then |
|---|---|---|---|---|---|
| tt | -40, 125 | -24.5 | 0.374 to 0.194 | 0.2 to 0.5 | search, locked at 125 C in band 2 (from 16) |
| ss | 125, -40 | 104.3 | 0.283 to 0.469 | 0.2 to 0.465 | search, cal_fail at -40 C |
| ff | -40, 125 | -17.6 | 0.374 to 0.193 | 0.2 to 0.535 | search, locked at 125 C in band 1 (from 10) |

The loop holds 15 to 22 K. A band's fine range is about 12% of its frequency, so from the middle of
the window the loop has about 6% / 0.37 %/K = 16 K either way. Past that the ring cannot follow,
lock is lost and the logic searches again. The first loss after a search spends the 4096-cycle
acquisition limit (16.4 us) before the search (1634 cycles), so each change of band costs about
23 us without lock. Over the whole range that is about ten changes of band.

At ss the fit's coefficient, applied linearly over 165 K, leaves the ring at
1 + 0.00368 x (-165) = 0.39 of its speed at -40 C. Band 31 then runs 7.414 GHz x 0.393 = 2.91 GHz
at vmid, below the 3.875 GHz (4 GHz less 1/32) that the search needs, so cal_fail is raised and the
case fails. This follows the linear coefficient, which is measured over 30 K and not yet explained.

Fix, not made: hold the drift in the ring (a temperature-compensated band current) or accept a new
search in service, for which the logic would need a way to search without the 16 us acquisition
limit first.
