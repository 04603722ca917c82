# Trap stops at steps of 3 ps and above on the kit's gate-current model

Decks that hold the clock buffers, the TSPC divider or the sampler stopped with "timestep too small"
whenever the maximum step was 3 to 4 ps. The step collapsed to 5e-24 s within one switching edge, and
ngspice named the first free node of the deck (ref_pad), which points to a value that no longer
converges anywhere rather than to one node. gear, backward Euler, KLU, a looser reltol, more Newton
iterations, rshunt and a larger gmin did not help.

A short deck with two d2c_buffer instances and a sine input reproduces it in half a second at a 4 ps
step. With a scratch copy of the typical model card in which only igcmod is 0 (the gate tunnelling
current off) the same deck runs to its end, as it does with 2 fF on the buffer's lightly loaded dummy
output. We take the cause to be the gate-current model evaluated at the large node excursions that a
Newton step can try on a lightly loaded fast node. The kit's model card is not ours to change, so every
bench keeps trap with a 2 ps maximum step, and the loop bench's short open-loop runs fall back to 1 ps
when 2 ps still stops (this was seen at band 24 of the fast corner).
