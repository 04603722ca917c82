# Loop design

The locked loop has no divider. At each rising reference edge the sampler holds stage 0 of the ring, the
gm pump turns the held voltage into a current pulse of coded width, and the pulse charges the RC filter
that drives vctrl. The lock point is the upward zero crossing of ph0p - ph0n, which is also the rising
edge of CK0. A late ring leaves a negative sample, so the pump reads hold0n against hold0p and a late
ring raises vctrl.

## Small-signal model

We treat the loop as continuous in time with the sample-and-pulse replaced by half a reference period
of delay. With the ring phase in radians:

| element | gain |
|---|---|
| detector | A (V/rad), equal to a slope of A 2 pi f0 in V/s of timing error |
| gm pump | Kp = Gm Tp / Tref (average A/V) |
| filter | Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), with Cs = C1 C2 / (C1 + C2) |
| ring | 2 pi Kvco / s |
| sampling | exp(-s Tref / 2) |

The open loop is the product of these. Between the zero and the pole it falls as 1/f, so

    fc ≈ A Kp Kvco R C1 / (C1 + C2)
    PM ≈ atan(fc/fz) - atan(fc/fp) - 180 fc Tref   (degrees)

with fz = 1 / (2 pi R C1) and fp = 1 / (2 pi R Cs). The script benches/loop_margin.py solves the full
expression for the unity-gain frequency and phase margin, sweeps R and C, and steps a sampled
time-domain copy of the loop from a 40 ps error. Its defaults are the numbers below. At a signoff
corner it takes the gains measured there (see Measured gains), and with `--nominal` it keeps these
numbers and reads only r_spread, c_spread and vdd.

## Chosen numbers

| quantity | value |
|---|---|
| ring amplitude A (peak, ph0p - ph0n) | 0.25 V |
| detector slope at 4.0 GHz | 6.28 mV/ps |
| Gm | 85 uS at the 10 uA bias |
| Tp at code 3 | 200 ps |
| pump charge gain Gm Tp | 0.017 fC/mV |
| charge per ps of error each cycle | 0.107 fC/ps |
| Kp | 4.25 uS |
| Kvco | 1.2 GHz/V (9% of 4.0 GHz over 0.3 V) |
| R | 8.7 kohm |
| C1 | 10 pF |
| C2 | 0.2 pF |
| fz | 1.83 MHz (fc/6.0) |
| fp | 93 MHz (8.5 fc) |
| unity gain fc | 10.95 MHz |
| phase margin | 65.9 deg |
| sampling delay at fc | 7.9 deg |

We started from Gm = 90 uS, which gives 11.6 MHz and 65.6 deg. Dropping it to 85 uS puts typical at
the geometric centre of the 9 to 13 MHz window and leaves the filter as planned. What sets fc is the
product of detector slope, charge gain and Kvco. A sampler gain below one (isolation stage, tracking
loss) counts the same as a smaller A, and the pulse-width code makes up for it.

Gm is biased from the constant-gm block, so it moves as 1/r_spread and Gm R stays fixed. The
zero and pole still move with the RC product.

## Spread and corners

With R and C each anywhere from 0.8 to 1.2 of nominal at typical gain, fc stays within 10.8 to
11.2 MHz and the phase margin is 63.2 deg or more. If Gm did not track R (the `--fixed-gm` option) fc
would range over 8.9 to 13.1 MHz with at least 62.4 deg.

Results of `benches/loop_margin.py --nominal` at each corner's spreads and code 3, with A = 0.25 V
and Kvco from a 9% fine range over each corner's control window:

| corner | Kvco (GHz/V) | R and C | fc (MHz) | PM (deg) | cycles to 5 ps |
|---|---|---|---|---|---|
| tt | 1.20 | x1.0 | 10.95 | 65.9 | 5 |
| ss | 1.36 | x1.2 | 12.17 | 64.6 | 5 |
| ff | 1.07 | x0.8 | 10.10 | 63.0 | 21 |

## Measured gains

The ring with four steering pairs has a wider fine range and a higher Kvco than the planned 9%, and
the gm pump's pulses are longer than (code + 1) x 50 ps. benches/loop_margin.py holds the gains
measured at each corner and uses them there:

| corner | detector slope (mV/ps) | Kvco mean (GHz/V) | Gm (uS) | pulse at code 2, 3 (ps) |
|---|---|---|---|---|
| tt | 6.044 | 1.723 | 87.8 | 158.5, 214.6 |
| ss | 4.926 | 1.678 | 66.4 | 185.4, 258.7 |
| ff | 6.403 | 1.686 | 115.3 | 128.7, 169.8 |

The detector slope is the loop bench's (its Fourier fit of stage 0 at the preset), Kvco the ring
bench's mean over the middle 80% of the window at the preset band, and Gm and the pulse widths come
from benches/gm_pump.sp. Results of `signoff sim signoff/boxelder.toml loop_margin --corner X`
(code 3) and of the same script with `--code 2`:

| corner | fc at code 3 (MHz) | fc at code 2 (MHz) | PM at code 2 (deg) | worst PM at code 2, R and C 0.8 to 1.2 (deg) | cycles to 5 ps at code 2 |
|---|---|---|---|---|---|
| tt | 16.49 | 12.33 | 65.2 | 63.2 | 5 |
| ss | 14.19 | 10.32 | 66.5 | 63.1 | 6 |
| ff | 14.54 | 11.18 | 63.2 | 63.2 | 18 |

Code 3 puts fc above 13 MHz at every corner, and code 2 holds 9 to 13 MHz at every corner, so the
reset pulse-width code should be 2. The loop bench still runs code 3, and it locked at tt and ss
with it (README). The ring bench's own slope at the crossing (dV/dt of ph0p - ph0n, 5.73, 4.89 and
5.56 mV/ps) is lower than the fit's, and with it code 2 gives 11.7, 10.3 and 9.8 MHz, still inside
the window.

## Pulse-width codes

The gm pump makes a pulse of (code + 1) x 50 ps. At typical gain:

| code | Tp (ps) | fc (MHz) | PM (deg) | worst PM, R and C 0.8 to 1.2 (deg) |
|---|---|---|---|---|
| 0 | 50 | 3.14 | 55.6 | 46.9 |
| 1 | 100 | 5.70 | 64.6 | 57.9 |
| 2 | 150 | 8.32 | 66.5 | 62.0 |
| 3 | 200 | 10.95 | 65.9 | 63.2 |
| 4 | 250 | 13.57 | 64.3 | 62.9 |
| 5 | 300 | 16.18 | 62.1 | 60.2 |
| 6 | 350 | 18.75 | 59.6 | 57.0 |
| 7 | 400 | 21.28 | 56.9 | 53.8 |

The low margins at the outer codes belong to a typical gain and never occur in use, because a code is
picked to bring fc near 11 MHz. Scanning the loop gain, we find that every gain from 0.41 to 1.59 times
typical has a code that puts fc within 9 to 13 MHz, and there the worst margin over R and C is
62.5 deg. Adjacent codes must differ by less than 13/9 in gain, which holds from code 2 upwards.
Below 0.41 or above 1.59 times typical the loop cannot be trimmed into the window.

## Settling from 40 ps

The sampled model at typical goes 40, 29.9, 20.8, 13.9, 8.6 and 4.7 ps over the first six cycles.
It then undershoots to -4.5 ps near cycle 13 and decays with the zero's time constant (87 ns, about
22 cycles), passing 1 ps after 45 cycles. That undershoot is about 11% of the step, so wherever it
passes 5 ps the settling count jumps. This happens at ff with R and C at 0.8 (6.5 ps, 21 cycles) and at
code 2 near 8.3 MHz (5.4 ps, 23 cycles). Both are inside the 40 cycles allowed for relock.

## Behavioural loop

benches/loop_behavioural.sp closes the same loop on behavioural blocks. Each block is a subcircuit
bhv_NAME with exactly the ports of NAME, and bhv_pll_core wires them as analog/pll_core.sp does, with
the reference buffer and comparator clock delay written behaviourally. Every gain, range and delay
sits in the parameter table at the top of the deck, so a fit at another corner only changes that table.

| block | model |
|---|---|
| bias | ideal currents of 10 uA (ring 20 uA) scaled by 1/r_spread², vmid at vdd/2 |
| ring_vco | phase integrator, 32 linear bands from 2.5 GHz in 129 MHz steps, 9% fine range over the window, sine outputs of 0.25 V peak differential around 0.45 V behind 1 kohm, 2 fF phase lines |
| d2c_buffer | tanh comparator behind 1 kohm, 1 fF per input |
| sampler | unity-gain isolation stage, 0.5 fF per input, tracks with 2 ps while ref is low |
| null_comparator | decision latched on the clk rising edge |
| gm_pump | Gm (holdp - holdn) for (code + 1) x 50 ps, 30 ps after the ref edge |
| loop_filter | R, C1, C2 with spreads, 1 kohm iso switch, 1 kohm preset switch |
| divider | XSPICE counter, first div edge N clock edges after div_rst falls |
| dz_pfd | XSPICE tri-state PFD with 30 ps reset delay, 39 ps reference copy, 100 ps and 450 ps windows |
| fll_pump | 3 uA, scaled with the bias current |

The run starts at band 12 with vctrl preset to the value that gives 4.0 GHz, the gm pump on and the
helper off. A short first run finds where the first sample lands, and the ring's start phase is then
moved to put the first sample 40 ps after the crossing. The error is measured from stage 0's upward
crossing to the sampler's hold clock. Results of `signoff sim signoff/boxelder.toml loop_behavioural
--corner X` over 70 reference cycles:

| corner | initial_err_ps | lock_err_ps | mean error, last 20 (ps) | settle_cycles | count_err | vctrl_locked (V) | vctrl ripple (mV) | pfd_offset_ps |
|---|---|---|---|---|---|---|---|---|
| tt | 40.0 | 1.6 | 1.43 | 6 | 0 | 0.3102 | 0.35 | 39.1 |
| ss | 40.0 | 1.4 | 1.19 | 6 | 0 | 0.2973 | 0.31 | 39.1 |
| ff | 40.0 | 1.9 | 1.82 | 6 | 0 | 0.3230 | 0.13 | 38.1 |

The remaining error is static. It is the 2 ps tracking time constant of the behavioural sampler, which
holds a value about 2 ps old. A transistor sampler will add its own isolation and tracking delay in the
same way, and that delay counts against the 5 ps lock limit when the error is taken on the ring. outside
and outside_wide stay low and null stays high over the last 20 cycles. Each corner takes about a minute.

## Swapping in transistor blocks

A block is swapped by including analog/NAME.sp, changing the subcircuit name on its instance in
bhv_pll_core and listing the cell in the signoff configuration. Points to watch:

- The core's net `null` is read by XSPICE as no connection. The behavioural comparator drives it
  through a resistor, and any XSPICE or d_cosim port on that net needs the same treatment or a rename.
- The preset sets `.ic` on vctrl and on the filter node c1top, so the transistor loop_filter must
  keep that node name.
- The behavioural sampler holds around the ring's 0.45 V common mode, and the gm pump and comparator
  read only the difference. A transistor gm_pump must accept the common mode its real sampler gives.
- pfd_ref_delay must equal the measured buffer and divider delay (pfd_offset_ps) or outside will
  report the difference as phase error.
- The divider's first edge after reset decides where div lands against ref. Here div_rst falls 100 ps
  after a reference edge, after CK0's own rising edge, and the first div edge comes N clock edges
  later, in line with the next reference edge. A divider whose first edge follows the second clock
  edge after reset leaves div a few clock periods off the reference, which dz_pfd reads as error.
- Ring frequency here does not depend on ib. A transistor ring sets its band currents from ib, which
  moves as 1/r_spread², so its preset band and vctrl must come from its own bench at the corner.

The helper path was checked once in a scratch copy of the deck, with the gm pump off, the helper on and
vctrl preset 30 mV low. The helper raised vctrl, and the ring reached 4.0 GHz near cycle 77 with
outside high. Neither ring_en nor preset was toggled in any run.
