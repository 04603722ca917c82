# The loop settled 10 ps from the crossing it was measured against

The first split-pair runs at tt (preset band 8 at 0.3987 V, N = 16) both settled, but not to zero.
The settling run went from 48.6 ps to 10.7 ps and was still creeping, and the transistor run from
19.9 ps to 9.5 ps, with vctrl back at its preset in both. At that point the pump put out no net charge,
so the loop was at its own equilibrium. The error was measured from the rising edge of the sampler's
buffered clock (refd) back to the zero crossing of the isolation stage's output.

The sampler does not hold the value at that edge. An open-loop run of the settling core with the held
nodes saved showed that the held differential equals the isolation output about 11 ps before the refd
edge. Two things add up to this. The NMOS half of each track switch is turned off by refb, which falls
one inverter delay before refd rises, and the hold capacitor lags its input by the switch's RC while it
tracks. With the loop holding zero on the capacitor, the ring's crossing therefore sits one aperture
skew ahead of the clock edge, and an edge-referred error shows that skew as a static offset.

## Fix

The skew is a fixed property of the sampler, not a residue of the loop, so the bench now reads the phase
error the way the detector does: the error of a sample is the time from the locking zero crossing to the
point of the isolation output whose value was held (read 50 ps after the edge). A held offset, such as
the pump's input offset, still counts in full. The edge-referred skew is printed beside it
(sample_skew_ps from a short open-loop run at the lock point, transistor_skew_ps over the transistor
run's lock window), so a change in the sampler's aperture stays visible. At tt the skew is about 11 ps.

The start phases of both loop runs allow for the skew. The preset run's samples can fall anywhere on
the ring, where the held point is poorly defined (it read 7.5 ps there), so a 2.3 ns open-loop run from
the first guess reads the first held error and the edge is moved by what is left. The transistor run
then starts at 19.9 ps for 20 ps asked.
