# Ring bench operating point

The ring bench failed to find an operating point at some points (band 0 with vctrl at 0.2 V was
repeatable), after gmin and source stepping both gave up. Two things contribute:

- With ring_en low the start device holds ph0n high, but stage 0 then has only about 40 mV of
  differential output and the later stages less. The buffer latches behind every stage sit close to
  balance, where Newton iterations do not settle.
- The samplers' ballast capacitors connect only to off switches at DC, which leaves nearly singular
  nodes (the same effect is written up for the cold corner).

- The bias block's first start-up (a 1 Mohm pull-up on a sense gate that drove an injector) left a
  high-impedance node in the core. With the bias replaced by ideal currents every failing point
  converged, and every failure named the bias core.

The start-up is now a 2 Mohm trickle into the core's NMOS diode. The benches hold ring_en high at the
operating point, so every node starts from the balanced ring, and then pull it low for about 250 ps
to set the start state before release. They set a node set on the two bias core nodes (0.33 V and
0.35 V), and the ring bench repeats a run that still fails with other node sets (17 of 66 runs at
tt, none at ss).

At ff (-40 C) band 0 failed at every node set, and also with the bias replaced by ideal currents, so
there the ring's own nearly floating nodes (DAC switch nodes of the unused bits, the off side of the
fine pairs) are the likely cause. `rshunt=1e12` was not enough at -40 C. The benches now use
`rshunt=1e9`, which converged there. That is at most 0.7 nA a node, far below the 2.5 uA unit of the
band DAC.
