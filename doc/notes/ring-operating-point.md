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
to set the start state before release. They also set `rshunt=1e12` and a node set on the two bias
core nodes (0.33 V and 0.35 V). Band 3 at the top of the window still failed without that node set.
