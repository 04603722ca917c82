# The resized ring drifts for nanoseconds after its start

After the ring was resized for matching, the nominal open-loop deck at ss (band 4, vctrl 0.31 V, the
loop deck's own start with the ring released at 0.32 ns) no longer held its frequency from 0.8 ns
on. One 5.5 ns run at a 2 ps maximum step gave these periods, read as frequencies:

| period ending at (ns) | 1.07 | 2.05 | 3.04 | 4.02 | 5.01 |
|---|---|---|---|---|---|
| frequency (GHz) | 4.0810 | 4.0661 | 4.0598 | 4.0552 | 4.0518 |

A fit of f(t) = f_settled + A exp(-t / tau) to the periods after 1.5 ns gives f_settled = 4.0429 GHz
and tau = 3.1 ns (4.0448 GHz and 2.7 ns from 1.0 ns). Over the windows of the mismatch bench the ring
runs 38 MHz (0.8 to 1.3 ns, 4.0810 GHz) and 32 MHz (0.8 to 1.6 ns, 4.0750 GHz) above its settled
frequency, against the 20 MHz that a retuned sample is allowed. The spacing and duty cycle of the
same run moved by less than 0.2 deg and 0.05% from one 0.8 ns window to the next.

We did not trace the drift to a node. The long mirrors of the resized ring and its own beta
multiplier (500 nm and 1 um, up to 2048 fins) are the likely cause: a tail node that moves when the
ring starts couples into a gate of several pF, which a diode of a few mS recharges in about 3 ns.

## Fix in the bench

Running every sample for 10 ns or more would cost about ten times the bench's share. The bench
instead runs the nominal deck once at the preset for 8 ns with no reference edge (the drift run),
fits the settled frequency from 1.5 ns on, and takes each short window's offset from the same run.
The frequency runs then aim at 4.0 GHz plus the frequency window's offset and the confirming runs
must land within 20 MHz of 4.0 GHz plus the confirming window's offset. This assumes that every
sample drifts by the same share as the nominal deck, which mismatch changes only to second order.
