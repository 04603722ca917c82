# Held filter leak through the fll_pump in standby

The model bench's leakage deck (model/fit.py, 10 us of standby with iso set, both pumps off and
vctrl held at the preset) read 496 pA into vctrl at ss and 125 C. At tt it read -1.8 pA. Held on
C1 and C2 (12.2 pF at ss), 496 pA moves vctrl by 496 pA x 10 us / 12.2 pF = 0.41 mV in 10 us, about
0.7 MHz of ring frequency at 1.77 GHz/V. That droop alone is well within what the loop takes back
(an earlier version of this note gave 0.4 V, wrong by a factor of 1000).

The pump node floats once iso is set, and at ss it climbs to 0.63 V within the standby time. Probe
runs of the same deck at ss, with one pump removed at a time:

| deck | leak into vctrl (pA) | pump node at 9.9 us (V) |
|---|---|---|
| both pumps | 496 | 0.626 |
| no fll_pump | -1.9 | 0.302 |
| no gm_pump | 988 | 0.649 |

The fll_pump is the cause. With fll_en low its sink is cut by the series device on fll_en, but its
PMOS source mirror keeps running and only the lvt up switch (Npsw, 2 fins) stands between it and
the pump node. At 125 C that switch's off current charges the pump node toward vdd, and the rvt
iso switch then leaks from 0.34 V across it into vctrl.

The leak matters in another way. The pump node climbs to 0.63 V in standby, and when iso closes at
wake its charge lands on C2 (0.2 pF) first, a kick on vctrl that the droop figure does not show.

The cure belongs in analog/fll_pump.sp, which the model bench does not own. Either cutting the
source side as the sink side is cut (a series PMOS on fll_en's complement, or the source mirror's
gate pulled to vdd while fll_en is low), or an rvt up switch at twice minimum length, should bring
the pump node back near vctrl. The relock rows rest on filter.leak, so the fix must be followed by a
new fit at ss.
