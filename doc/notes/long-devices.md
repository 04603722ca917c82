# Long devices

The ASAP7 FinFET models have one gate length. The BSIM-CMG cards are fitted at l = 21 nm, and
analog/ draws the kit's own devices at l=20n. A device drawn longer can only be laid out as kit gates
in series along the same fins, with their gates tied. Every device in analog/ with l above 20n now
carries the number of gates it stands for at the end of its line, rounded from l / 21 nm:

| drawn l | gates in series | devices |
|---|---|---|
| 40n | 2 | bias core and outputs, ring core NMOS pair, ring stage pairs and loads, fine steering pairs, FLL pump, loop filter switches |
| 200n | 10 | fine mirror |
| 500n | 24 | band and tail mirrors, fine sources |
| 1u | 48 | ring core PMOS, ring output mirror, Nib and the band DAC |

The schematics still simulate each of these as one device of the drawn length, so the model
extrapolates its length terms far beyond the one length it was fitted at. The layout will contain
the stack.

## Tail mirror device against its stack

benches/long_device.sp takes a 20-fin slice of the ring's tail mirror device (Ntail_bias, nmos_lvt
l=500n) at its density in the ring, 1.0 uA a fin, so 20 uA. It compares the single l=500n device with
24 l=20n gates of 20 fins in series. Each is swept as a diode, measured for gm/ID with its drain held
at its own diode voltage, and used as both halves of a 1:1 mirror fed 20 uA with the output drain at
0.2 V. For the mismatch, every gate of both mirrors gets +1 mV of delvtrand in turn and the change in
output current is read. The mirror current sigma is the root sum square of these sensitivities times
the threshold sigma of each gate.

Figures are from the schematic, `signoff sim signoff/boxelder.toml long_device --corner tt` on
commit 23c58eb (tt, 0.7 V, 25 C, about 6 s of one ngspice process):

| figure | l=500n, one device | 24 gates of l=20n |
|---|---|---|
| gate voltage at 20 uA, diode | 417.2 mV | 507.4 mV |
| drain current at 417.2 mV, diode | 20.0 uA | 10.06 uA |
| gm/ID at 20 uA | 10.9 /V | 6.17 /V |
| 1:1 mirror output at Vds 0.2 V, 20 uA in | 18.73 uA | 17.61 uA |
| mirror response to a common shift of the output gates | 1.07 %/mV | 0.45 %/mV |
| sensitivity, root sum square over every gate of both halves | 1.49 %/mV | 0.157 %/mV |
| mirror current sigma, 3.16 mV on each drawn device | 4.71% | |
| mirror current sigma, 0.645 mV on each device (480 fins of gate area) | 0.96% | |
| mirror current sigma, 3.16 mV on each gate | | 0.495% |

The stack needs 90 mV more gate voltage for the same current and runs at a much lower gm/ID. The
model gives every gate its own source and drain resistance (rdsw = 200 ohm um, about 140 ohm a gate
at 20 fins), so the stack carries about 3.3 kohm more than the single device. That is about 65 mV at
20 uA, and as source degeneration it would bring gm/ID from 10.9 to about 6.4 /V. Both are estimates
from the model card and not separate runs, but they account for most of the difference. At 0.2 V the
stacked mirror's output is 12% below its input, where the long device loses 6.4%.

The stack's sensitivity is not spread evenly over its gates. In the output stack the drain-end gate
gives 0.044 %/mV and the source-end gate 0.009 %/mV, and in the reference stack 0.071 and 0.007 %/mV.
The four gates at the drain end hold 51% of the output stack's variance and 73% of the reference
stack's. The root sum square is therefore 1.12 and 1.30 times what 24 equal weights would give.

## Mismatch reading

The specification sets a threshold offset of 10 mV sigma on a two-fin device, scaled by the inverse
square root of fin count. In this kit a device is one gate over its fins, so its fin count stands for
its gate area at the kit's one length. We read the rule per gate. Each gate of a stack is a device of
its own fins and takes its own draw, 10 mV x sqrt(2/20) = 3.16 mV for the 20-fin slice. The layout
supports this reading because each gate is a separate device, and it agrees with area scaling: 24
equal gates of 20 fins average to 10 mV x sqrt(2/480) = 0.645 mV, the sigma of a single device with
the stack's 480 fins.

benches/mismatch.py draws one delvtrand on each device line from its fin count alone, and the
arithmetic in doc/notes/ring-matching.md does the same. A 500n line of 20 fins then gets 3.16 mV for
24 gates' worth of area. On the long model that gives 4.71% for the slice's mirror, where the stack read
per gate gives 0.495%. The factor of 9.5 is sqrt(24) = 4.9 from gate area, 2.3 from the stack's smaller
response to a common shift, and 1/1.2 from the uneven weights. The mismatch bench is therefore
pessimistic on every long device by about the square root of its gate count, before any difference in
gm/ID.

## Ring current budget

The ring current's mismatch sigma is budgeted at 4%. The arithmetic in doc/notes/ring-matching.md
gives 2.84, 2.11 and 3.73% at tt, ss and ff, with each long mirror read by its fin count alone.
Scaling its two 500 nm rows (Nband_p to Ncopy_p, Ntail_bias to the tails) by the measured 0.105
gives 2.30, 1.72 and 2.99%. If the 1 um rows (48 gates) also shrink by sqrt(48) on area alone, the
totals come to about 1.6, 1.2 and 2.1%, and the ring core with its 40 nm NMOS pair (2 gates, at most
sqrt(2) to gain) is then the largest term. This is arithmetic on that note's table, which predates the
640-fin tail diode. It takes the tt ratio to ss and ff, and no 1 um stack was simulated.

The same comparison shows a risk in the other direction. Built as stacks, the mirrors do not sit at
the schematic's operating point. The tail gate line needs about 90 mV more at tt, taken from the
headroom of Ncopy_p (itself a 24-gate PMOS stack) at 0.665 V at ss, and a stacked tail at 0.2 V loses
12% of its current against 6.4%. The bands cover the range with the ring current 12% either side of
nominal, so a systematic loss of this size uses up much of that margin. The l=500n model is optimistic
on headroom and gm/ID, and, as the mismatch bench draws it, pessimistic on matching. No device was
changed here. The ring and bias mirrors should be simulated as explicit stacks at ss and ff before
layout.

## Not run

- The bench at ss and ff, and PMOS stacks.
- Stacks for the 40n, 200n and 1u devices.
- The ring bench or the mismatch bench with stacked mirrors.
- Seeded draws. The sigma comes from first-order sensitivities, and a 1 mV step moves the mirror
  current by at most 1.1%.
