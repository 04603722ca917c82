# The loop deck's operating point needs rshunt 1e10

The operating point of the whole loop deck converges only with rshunt 1e10 and the ring nodeset.
With the hand-written dz_pfd flip-flops and the lane_load cells in place, we ran it at tt with KLU:

| rshunt (ohm) | dz_pfd delay loads | nodeset | result |
|---|---|---|---|
| none | ideal C | bias | singular, fails |
| none | ideal C | bias and ring | fails |
| 1e11 | ideal C | bias and ring | fails |
| 1e11 | MOS gate loads | bias and ring | fails |
| 1e12 | ideal C | bias | fails (KLU and Sparse) |
| 1e12 | ideal C | bias and ring | fails |
| 1e10 | MOS gate loads | bias and ring | converges in 2 s |

When it fails, gmin stepping, source stepping and the transient operating point all fail, and
the last iterate has the tie cells' internal nodes near -98 kV. The singular-matrix warnings name
nodes all over the deck (divider, sampler, d2c_buffer dummies, the tie cells and internal nodes of
ordinary devices), so the MOS gate loads are not the cause. We take it to be nodes that reach only
gates and off devices, which have no conductance at all in the compiled model until rshunt gives
them one.

## Fix

The shunt is only needed while there is no capacitance in the matrix. Every loop bench run now
solves its operating point with rshunt 1e10, stops the transient at 2 ps, sets `option rshunt=1e20`
and resumes. A small deck with a current source into a floating capacitor showed that ngspice takes
the new value at once, with Sparse and with KLU (the node ramps by exactly I/C after the change).
The leak of 1e20 off the two filter nodes is about 8e-21 A, far below anything the pump can see, so
the 3 ps of static offset that 1e10 cost in the first loop run is gone.
