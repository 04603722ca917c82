# Held filter leak through the fll_pump in standby

The model bench's leakage deck (model/fit.py, 10 us of standby with iso set, both pumps off and
vctrl held at the preset) read 496 pA into vctrl at ss and 125 C, and -1.8 pA at tt. Probe runs of
the same deck at ss and 125 C, with one pump removed at a time:

| deck | leak into vctrl (pA) | pump node at 9.9 us (V) |
|---|---|---|
| both pumps | 496 | 0.626 |
| no fll_pump | -1.9 | 0.302 |
| no gm_pump | 988 | 0.649 |

## Cause

With fll_en low the fll_pump's sink was cut by the series device on fll_en, but its PMOS source
mirror kept running, and only the lvt up switch (Npsw, 2 fins, gate held at vdd by the up gating)
stood between it and the pump node. That switch's off current charged the floating pump node toward
vdd, and the rvt iso switch then leaked from there into vctrl.

Held on C1 and C2 (12.2 pF at ss), 496 pA moves vctrl by 496 pA x 10 us / 12.2 pF = 0.41 mV in
10 us, about 0.7 MHz at 1.77 GHz/V. An earlier version of this note gave 0.4 V, which is wrong by a
factor of 1000. The droop alone was well within what the loop takes back.

The charged pump node also lands on C2 (0.2 pF) first when iso closes at wake. The node's own
capacitance is small, so the kick is small: a node 0.29 V above vctrl gave 0.36 mV at ss and 125 C
(below). Through R C2 = 8.7 kohm x 0.2 pF = 1.7 ns, a 0.4 mV kick at 1.8 GHz/V moves the ring by
1.8 GHz/V x 0.4 mV x 1.7 ns = 1.2e-3 cycles, 0.3 ps at 4 GHz.

## Fix

While fll_en is low (analog/fll_pump.sp, STANDBY CUT):

- the source mirror's gate is parted from its reference by a PMOS pass device and pulled to vdd;
- the sink mirror's gate is parted from ib in the same way and pulled to vss;
- src_top is clamped to vss and sink_bot to vdd, so Npsw and Nnsw2 are reverse biased against the
  floating pump node whatever up and dn do (dn is not gated by fll_en, so a clamp at sink_mid would
  have driven the pump node whenever dn rose in lock).

None of the added devices carries current while fll_en is high. A first version cut only the source
mirror's gate. Its source side still leaked 1.4 nA at ff and 125 C through the two stacked off
devices (src_top sat at 0.65 V), and the sink stack then leaked 3.8 nA the other way, so the clamps
were added.

## Results

benches/fll_pump.sp (signoff sim of the block deck, schematic, about 1 CPU s a run), the "before"
figures from the same bench on the previous netlist. The bench's configuration lists no block decks,
so the runs used a configuration that includes signoff/boxelder.toml and adds the deck. Current into
the held pump node at 0.35 V with every input low and fll_en low, before and after (the bench's
shunt puts a floor of about 12 pA on it):

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | -10.3, -11.8 pA | 136, -13.0 pA | 9564, -15.3 pA |
| ss | -10.1, -11.5 pA | 110, -12.7 pA | 7519, -15.6 pA |
| ff | -11.0, -12.3 pA | 166, -13.4 pA | 12126, -15.6 pA |

Source and sink currents with fll_en high, before and after, at 125 C, where the change is largest
(at 25 C and -40 C nothing moved by more than 0.3 nA):

| corner | up at 0.2 V (uA) | up at vdd - 0.2 V (uA) | dn at 0.2 V (uA) | dn at 0.5 V (uA) |
|---|---|---|---|---|
| tt | 3.2155, 3.2142 | 2.9008, 2.8997 | 2.8595, 2.8585 | 3.1214, 3.1204 |
| ss | 3.0472, 3.0460 | 2.7475, 2.7464 | 2.7693, 2.7683 | 3.0035, 3.0024 |
| ff | 3.3668, 3.3654 | 3.0328, 3.0315 | 2.9310, 2.9299 | 3.2223, 3.2212 |

The relock bench's kick deck (`BOXELDER_RELOCK_PART=kick signoff sim signoff/boxelder.toml relock
--corner X --at temp=T`, schematic, vctrl at vmid, 4 to 7 CPU s a run, "before" on the previous
fll_pump netlist) reads the held filter's
leak, the pump node against vctrl just before iso closes and the kick after 100 us of standby, before
and after the fix:

| corner at | filter_leak_pa | pump node less vctrl (mV) | wake_kick_mv |
|---|---|---|---|
| tt, -40 C | -4.27, -4.26 | -55.6, -171.7 | -0.099, -0.297 |
| tt, 25 C | -3.22, -4.77 | 286.9, -164.6 | 0.470, -0.300 |
| tt, 125 C | 540.84, -5.62 | 301.9, -63.7 | 0.439, -0.163 |
| ss, -40 C | -2.71, -2.71 | -30.8, -157.3 | -0.067, -0.221 |
| ss, 25 C | -0.49, -3.05 | 286.4, -145.0 | 0.386, -0.212 |
| ss, 125 C | 485.99, -3.78 | 289.7, -39.5 | 0.358, -0.106 |
| ff, -40 C | -7.50, -7.50 | -100.6, -220.2 | -0.215, -0.478 |
| ff, 25 C | -7.50, -7.96 | 266.6, -185.5 | 0.557, -0.432 |
| ff, 125 C | 589.88, -9.32 | 313.6, -81.1 | 0.568, -0.270 |

The leak into the held filter at 125 C falls from 486 to 590 pA to under 10 pA, as without the
fll_pump. The kick does not vanish. With the source cut, the pump node now drifts below vctrl,
by fA-scale currents at -40 and 25 C that have not settled after 100 us (0.02 to 0.54 mV/us still),
and iso's own switching adds to it. It stays under 0.5 mV, about 0.3 ps of ring phase by the
arithmetic above, and the relock bench takes it into the model's wake.
