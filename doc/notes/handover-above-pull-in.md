# Handover above the sampler's pull-in range

In the logic bench around the model (`signoff sim signoff/boxelder.toml logic`, model on the
committed fits), four acquisitions handed over to the gm pump, lost lock in TRACK and went back to
ACQUIRE before they locked:

| case | fit | start | frequency error at the handover (MHz) |
|---|---|---|---|
| handover, attempt 1 | tt | -6 MHz, reference shifted 0.65 period | 8.6 |
| handover, attempts 0 and 2 | ff | -20 MHz at 0.15, +6 MHz at 0.4 | up to 8.0 |
| cold_n19 | ff | after the search | 9.7 |

Handovers at up to 7.3 MHz (ss) and 8.1 MHz (ff, cold_n16) locked without a loss. The error is the
ring's mean frequency over the 32 reference cycles before the handover, less N x 250 MHz.

Cause: the quiet run bounds the frequency error only through the window. With the window at
plus and minus 140 ps, a steady slip of s a cycle stays inside it for 280 ps / s cycles, so 32
quiet cycles admit s up to 280 ps / 32 = 8.75 ps a cycle. Over a 4 ns reference period that is
8.75 ps / 4 ns = 0.22%, or 8.75 MHz at 4 GHz. The helper loop is underdamped in the model (its phase
error swings over plus and minus 2 ns with a period of about 200 cycles), so the phase crosses the
window at the peak of its frequency swing, where the dead zone leaves the helper idle. The
synchroniser adds three cycles, in which the phase has often left the window already. Near 8 MHz the sampler loop
pulls in from some phases and slips from others, so the design review's bound of about 6.5 MHz for
32 quiet cycles does not hold in the model.

The loop recovers through a second acquisition in every case, so lock comes about 200 to 300 cycles
later and lost_once is left set, which sends the next loss straight to a search.

Fix: HANDOVER is 64, so the quiet run admits at most 280 ps / 64 = 4.4 ps a cycle, 4.4 MHz at
4 GHz. With that alone, cold_n14 at ff handed over at 3.0 MHz with the sampler 102 ps from its lock
point, near the detector's null (142.9 ps at 3.5 GHz). The held value is small there, so the
integrator removed the last 3 to 4 MHz (2.3 mV of vctrl at 1.8 GHz/V) over 516 cycles, and
lock_detect's 512-cycle limit sent the loop back to acquisition. The handover now also waits for a
sample with null_q high, which places the sampler on the lock point's side of the detector. In the
logic bench's run on main the largest handover error was 4.2 MHz and every handover locked without a
loss (doc/logic.md, Results around the model). The directed Icarus tests check both conditions.
