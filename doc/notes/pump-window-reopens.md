# Pump pulse repeated while the sampler tracks

The first closed behavioural loop settled 7 ps off its lock point with 9 mV of ripple on vctrl. The
behavioural gm pump timed its pulse from a ramp that rises while ref is high and discharges when ref
falls, and the discharging ramp passed back through the pulse window about 300 ps after the falling
edge. The pump then drove current from the tracking sampler, which follows the ring at 4 GHz. The
window is now also gated by ref, and the loop settles within 2 ps with 0.35 mV of ripple. A transistor
pump must likewise give no current while ref is low, because any charge taken during tracking shifts
the lock point.
