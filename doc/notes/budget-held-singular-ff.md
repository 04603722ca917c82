# A singular-matrix warning voided a held run at ff

The second model bench run at ff stopped at the third held point (held_02) although ngspice had
finished every noise analysis and written every table. Its log warned "singular matrix: check node
n.xvco.nstart#di" before each operating point, and dynamic gmin stepping then completed. Nstart is
the start device that holds ph0n at vdd while ring_en is low; with ring_en high it is off, and at
-40 C its inner drain node has almost no conductance. The budget treated any singular-matrix line as
a failed run.

A singular-matrix warning now voids a run only when the operating point itself fails (gmin stepping
failed or no operating point), which the reader still refuses. The start device carries no current
in the held runs, so its noise into ph0n is nil either way.
