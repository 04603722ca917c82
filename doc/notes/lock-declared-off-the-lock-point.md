# Lock declared, or kept, away from the lock point

pll_model's assertion lock_at_null fired in the logic bench around the model (handover at ss, loss
at ss, the ramp at every fit), and vctrl_window fired in the ramp at every fit. Two causes.

Lock during the pull-in. After a handover at 6 to 9 MHz the sampler loop overshoots. At tt from
-40 C the error swung from -121 ps to +72 ps and lock was declared at 68.7 ps with the lock point at
11.9 ps. lock_detect qualifies lock with null_q, which is high while the stage-2 sample is negative.
With stage 2 a quarter period (62.5 ps) behind stage 0, that is for sampler errors from about -50 ps
to +74 ps at tt, a quarter period either side of the lock point. lock_at_null measures the error from
the crossing instead (plus and minus 62.5 ps), so lock declared between 62.5 and 74 ps fires it. At
ss the lock point is 18.0 ps and the assertion fires from 44.5 ps past the lock point.

Lock kept while the ring has run out of range. In the ramp the gm loop follows the temperature until
vctrl reaches the window's end (0.2 V at tt), where the ring tunes no further. lock_detect then sees
nothing until the divider has slipped 440 ps against the reference and four hits of outside_wide have
come in 16 samples. At tt vctrl_window fired from cycle 5302 to 5353 and the search began at 5367, so
lock was held for about 65 cycles with vctrl outside the window.

Fixes:
- lock_at_null now measures the error from the lock point (the fit's sampler.null), wrapped over a
  period, and fires at a quarter period either side of it, where the null comparator's own
  qualification ends. Centred on the crossing, the assertion fired 44.5 ps past the lock point at ss
  and only 80.5 ps before it, an asymmetric check of the wrong point.
- Once lock is declared, a sample with null_q low counts as a hit in lock_detect's loss window, so a
  sampler that slips drops lock within its first few slipped samples.

In the logic bench's run on main no assertion fires outside the ramp. In the ramp vctrl_window
still fires for the samples between vctrl leaving the window and the first slip (39, 35 and 48 over
the whole ramp at tt, ss and ff, lock_at_null among them), because the logic has no view of vctrl.
That case stays a listed failure.
