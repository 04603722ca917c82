# Kick steps read across the samplers' reference edges

The jitter budget reads each kick's phase step from the kicked run's crossings against the kick-free
run's, from the crossing one cycle before the kick to the one before the next kick, four cycles on.
The kick decks are the ring bench's deck, whose four samplers are clocked by the 250 MHz reference,
so an edge reaches the ring every 2 ns (at 1, 3, 5 ns and so on). About half of the four-cycle
windows hold one.

## Cause

The kicked ring runs ahead of the free ring by the sum of the earlier kicks' steps, up to 1.82 ps
in the ff run below (0.0072 of a cycle). A reference edge disturbs ph0p and ph0n through the
samplers by an amount that depends on the ring's phase, so it meets the two rings at phases that
differ by that lead and moves them by different amounts. The difference lands in the step of the
kick whose window holds the edge. It is neither random nor small against a 0.5 fC kick.

On the model bench at ff (commit c40d695, schematic, 20 main and 5 complement kicks), a Fourier
fit of 7 harmonics through the main kicks whose window holds no edge leaves these residues:

| main kicks | count | rms residue (rad/C) |
|---|---|---|
| no edge in the window | 10 | 0.30e12 |
| an edge in the window | 10 | 2.0e12 |

The sensitivity itself reaches 23e12 rad/C, so a kick read across an edge is off by about 9% of the
peak. The error moves with the earlier kicks' shifts, so any change to when the kicks fall moves
the fitted sensitivity and rj_ps by several percent:

- dealing 16 main, 5 complement and 6 doubled kicks round three shorter kicked runs against one
  kick-free run (a variant that was not kept) read the same steps within 0.3e12 rad/C where no
  edge intervened, but gave rj_ps = 4.364 ps against 4.655 ps (-6.3%) and the ring's noise at 1 MHz
  0.6 dB lower. The held noise runs of the two layouts give the same ring noise within 0.002 dB on
  either fit, so the whole change comes from the sensitivity. Budget bench at ff on the fit of
  c40d695.
- 16 main and 4 complement kicks in the single kicked run gave rj_ps = 4.676 ps (+0.45%) on the
  same fit.

The estimate therefore carries a scatter of about 6% from this alone, which is larger than the
harmonic count (0.3%) or the kick count (0.5%) adds.

## Fix

Not made, because either way moves rj_ps at every corner and needs its own comparison:

- The kick decks can hold the reference still, so the samplers stay in one state and the ring is
  autonomous. The ring then sees the load of one sampler state for the whole cycle.
- The kicks can be placed so that no window holds an edge, which leaves room for one kick in each
  2 ns between edges and doubles the kicked run.

With no edge in any window, the kicks can also be dealt round several short kicked runs against
one kick-free run. For 16 main, 4 complement and 6 doubled kicks in three runs of nine kicks, that
is about 4 x 12.1 ns = 48.4 ns of ring deck with the kick-free run, against 54.8 ns now.
