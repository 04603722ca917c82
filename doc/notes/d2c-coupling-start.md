# Coupling time constant against the ring's start

The buffer's coupling capacitor charges through its feedback resistor while the ring is held in its
forced state, and the charge it gains there is an offset when the ring restarts. With 2.5 Mohm
(a time constant near 6 ns) the bench's 260 ps forced state left spacing errors of up to 2.24 deg
and duty from 48.87 to 51.24% at 1.2 ns, where the mismatch bench starts judging at 1 ns. With
500 kohm the clocks still differed by 1.27 deg at 4 ns, and by 0.12 deg only at 10 ns (bench at tt,
schematic).

The offset left at the restart is about the step at the coupling node times the share of a time
constant spent in the forced state, decaying from there. For a step of 0.15 V and 260 ps forced,
20 Mohm (about 50 ns) leaves 0.15 V x 0.26/50 = 0.8 mV, which falls below 0.3 deg of spacing. On
that argument the buffer first took 20 Mohm, and the bench showed 0.04 to 0.30 deg of spacing error
and duty within 0.43% of 50 from 1 ns at every corner.

That choice has been reversed. The long time constant made recovery slow after a long standby,
where the forced state charges the coupling fully (about 12 reference cycles without CK0 edges and
about 90 before the duty is within 0.3%, doc/notes/d2c-self-centring.md), and a switch across each
feedback resistor would have needed a control input and loaded the ring. The resistor is now
200 kohm with 18 fF, which recovers in about 1.5 ns, and the open-loop decks start from the balanced
ring with a 40 ps dip in ring_en instead of a 260 ps forced state. The kicked start and the wake
then settle within about 10 ns with nothing switched on the ring (doc/notes/d2c-wake-coupling.md).
