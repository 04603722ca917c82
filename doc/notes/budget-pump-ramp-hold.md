# The pump's noise deck with the width ramp held at ground

The gm pump's pulse cannot be on at DC, because it ends when the width ramp charges, so its noise deck
holds the ramp node (xgm.ramp) with a source while the reference is high. Held at 0 V, the operating
point needed gmin stepping and ngspice warned of a singular matrix at the reset device's internal
node (n.xgm.nramp_rst#t): that device then sits with drain, source and gate all at 0 V. The ramp is now
held at 50 mV, well below the stop inverter's switching threshold, so stop_b stays high, the pulse
stays on (the deck checks v(xgm.pulse) above 0.9 vdd) and the warning is gone. The operating point
still goes through dynamic gmin stepping, which completes.
