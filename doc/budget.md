# Jitter budget

The random jitter of boxelder-quad is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so budget/ builds the output's phase noise from the ring's impulse
sensitivity, measured with charge kicks in one transient, and from device noise, read by .noise at
bias points along one ring cycle. The sampler's and the gm pump's noise come from their own .noise
runs. The loop of the fitted model (model/loop_gain.py) shapes every source, and the sum is
integrated from 10 kHz to 100 MHz at the N = 16 output (4.0 GHz). The method follows Hajimiri and
Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998), in its sections
on cyclostationary noise sources and on the upconversion of 1/f noise.

The model bench (benches/model.py) runs the budget after it has measured the fit, through the same
$SIGNOFF_HEADER and $SIGNOFF_NETLIST at the same corner, and prints rj_ps after pm_deg and bw_mhz.
Nothing is read from an earlier run. `signoff sim signoff/boxelder.toml budget --corner X` runs the
budget alone on the saved fit model/fits/X.json, as a design aid that no row judges.

## What is in the figure and what is not

| in the figure | not in the figure |
|---|---|
| every device of the ring, its bias block, band DAC, tail mirrors and fine steering, the samplers and buffers that load the ring (held runs) | the reference's own noise |
| the sampler's track noise (kT/C and isolation stage), white and flicker | the loop filter resistor's thermal noise |
| the gm pump's output current noise during its pulse, white and flicker | the d2c buffers' own noise after the ring, and the lane loads |
| the loop's shaping from the fitted model (continuous loop with the pulse delay) | the helper loop (dz_pfd, fll_pump), which is off in lock |

## Impulse sensitivity

Three transients of the ring bench's deck (ring_vco with its bias, four samplers and eight buffers
with their line loads, benches/ring.py) run at the fit's band_used and vctrl with a 2 ps maximum
step. A triangular current pulse of 4 ps base carries each kick into ph0p (16 kicks, one every four
ring cycles, at phases spread evenly over the cycle) or into ph0n (4 kicks between them). The first
run has no kick source, the second 0.5 fC a kick, and the third repeats the first six kicks at 1 fC.
Each kick is placed at its phase within the kick-free run's own cycle
(doc/notes/budget-kick-placement.md).

Each kick's phase step is read from the rising zero crossings of v(ph0p) - v(ph0n) against the
kick-free run, from the crossing one cycle before the kick to the crossing one cycle before the next
kick. A step is positive when the crossing comes earlier. With q the kick's charge and q_max the
node's charge swing,

- sensitivity h(theta) = dphi / q (rad/C), fitted by a Fourier series of 6 harmonics over the main
  node's 16 kicks,
- Gamma(theta) = dphi q_max / q, with dphi in radians (2 pi times the step in cycles),
- q_max = C_node V_max, where C_node is the charge over the voltage step each kick leaves on ph0p and
  V_max the single-ended amplitude of ph0p. The step is taken against the free run read later by
  the kicked ring's lead from the earlier kicks (doc/notes/budget-node-capacitance.md). Only
  Gamma and q_max use it, since the noise is shaped by h(theta).

The bench refuses the result if a phase still moves by more than 5% of the largest step in the last
cycle before the next kick (settling), if twice the charge departs by more than 10% of the largest
step from twice the step (linearity), or if the complement's steps depart by more than 20% rms from
the main node's half a cycle on (symmetry). The complement node takes h_n(theta) = h_p(theta + 1/2).

A kick whose window holds one of the samplers' reference edges is read about 9% of the peak
sensitivity off, because the edge meets the kicked and the free ring at different phases. This gives
the estimate a scatter of about 6%, and moving the kicks moves rj_ps by up to that much
(doc/notes/budget-kick-reference-edges.md).

## Ring noise

The kick-free run gives the voltages of all eight ring nodes at 12 points of one cycle. At each
point a .noise run (sparse solver) holds every ring node at its voltage with a source. Unit
current-controlled sources read the noise current into ph0p, into ph0n and into both together, with
every device's own contribution (ngspice's per-device vectors, flicker apart). The outputs are read
at 0.1, 1, 10 and 100 MHz and at the first five harmonics of the ring frequency.

A generator g reaches both nodes of stage 0 from one source, so its two currents are fully
correlated, and the sum fixes their relative sign. Its phase rate at point j is

    c_g(theta_j) = h_p(theta_j) |a_p| + s h_n(theta_j) |a_n|,     s = sign(S_both - S_p - S_n)

where |a_p|^2 and |a_n|^2 are its densities into each node (A^2/Hz). The sign of a generator's path
is taken as fixed over the cycle. With the Fourier coefficients C_k of c_g over the 12 points, the
ring's free-running phase noise is

    L_ring(f) = [ sum_g w_g(0) |C_0(f)|^2 + sum_g sum_{k=1..5} 2 w_g(k) |C_k(k f_0)|^2 ] / (2 (2 pi f)^2)

Noise near the k-th harmonic of the ring reaches its phase through C_k (the cyclostationary source
of the paper's Section on cyclostationary noise), and slow noise, flicker included, through the mean
C_0 (its 1/f section). C_0 is taken at each offset f, because the bias's noise reaches the tails
through mirrors that roll off at a few tens of MHz. Between the read offsets the terms follow a power
law. Below 0.1 MHz the white term stays and the flicker term rises as 1/f.

The weight w_g counts the four stages. A device of one stage (ring_stage, its tail and fine devices,
the dummies and start device, its sampler and buffers) has a copy in every stage with noise of its
own, so w = 4. A shared device (bias block, band DAC, tail mirror, fine steering) drives every stage
at once, each stage an eighth of a cycle after the one before, so w(k) = |sum_{s=0..3} exp(-j 2 pi k
s / 8)|^2, which is 16 for the slow noise.

## Sampler and pump

The sampler's deck holds both inputs at the ring's common mode at the crossing, with the reference
low (tracking) and the bias block feeding it. Its held differential noise from 1 kHz to 1 THz is split
into a flicker coefficient K_s (fitted below 100 kHz) and a white part of variance sigma^2, the
integral of the rest. Each sample takes the white part anew, so the sampled sequence is white up to
f_ref / 2, and the flicker passes unchanged. With S the fitted held slope (sampler.slope, V/s),

    L_sampler(f) = (2 sigma^2 / f_ref + K_s / f) (2 pi f_out / S)^2 / 2

The pump's deck holds both held inputs at the sampler's held common mode, the reference high and the
width ramp at 50 mV, so the pulse is on and the output current reaches iout, held at the preset
vctrl. Its output current density is fitted as W_i + K_i / f. The pump reaches the filter for one
pulse of width tau a period, so its white noise averages to tau / T_ref of its density against a
signal of g_m tau / T_ref per held volt, and its flicker refers by g_m alone:

    L_pump(f) = (W_i T_ref / (g_m^2 tau) + K_i / (g_m^2 f)) (2 pi f_out / S)^2 / 2

## Loop and integration

With the open-loop gain G(f) of model/loop_gain.py (continuous loop, the fit's Kvco_max, gm, pulse,
slope and filter, the delay to the pulse centre),

    L_out(f) = L_ring(f) |1 / (1 + G)|^2 + (L_sampler(f) + L_pump(f)) |G / (1 + G)|^2

    rj = sqrt(2 integral_{10 kHz}^{100 MHz} L_out(f) df) / (2 pi f_out)

on 601 points, each interval integrated exactly as a power law. The bench prints each source's own
jitter and its share of the total power. The ring's white and flicker parts are separate sources.

## Results

Figures from the model bench, an estimate from schematic block runs and the fitted model. The
reference's own noise is not in them. Each column is the model bench of one `signoff run
signoff/boxelder.toml` on 5e143e9, with the ring current from the ring's VGS reference
(doc/notes/ring-range-over-temperature.md). The shares are of the jitter power.

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps (ps) | 3.342 | 3.729 | 3.152 |
| ring white, ps (share %) | 3.334 (99.5) | 3.721 (99.5) | 3.145 (99.6) |
| ring flicker, ps (share %) | 0.114 (0.1) | 0.100 (0.1) | 0.106 (0.1) |
| sampler, ps (share %) | 0.159 (0.2) | 0.173 (0.2) | 0.143 (0.2) |
| gm pump, ps (share %) | 0.126 (0.1) | 0.153 (0.2) | 0.106 (0.1) |
| shared devices' part of the ring noise at 1 MHz (%) | 85.4 | 87.1 | 84.1 |
| pm_deg, bw_mhz | 71.03, 10.440 | 72.16, 9.615 | 67.42, 11.044 |
| CPU s of the model bench | 483 | 451 | 519 |

Every corner meets the specification's 4 ps and misses the 3 ps stretch row. The ring's white term
is 99.5 to 99.6% of the power. The first ring, before the matching redesign, gave 17.821, 15.678
and 21.510 ps (tt on 90a7f59, ss on 27cb0cf, ff on 90a7f59).

doc/phase_noise_tt.png shows the free-running ring, each shaped source and the total against the
offset, drawn by budget/plot.py from the table phase_noise.txt that the tt model bench of the same
run wrote in its run folder (`make budget CORNER=tt` draws it from a run of its own). The
free-running ring's curve is far above the small-angle range at the lowest offsets, so it only
shows the size of what the loop removes.

![phase noise estimate at tt](phase_noise_tt.png)

## Where the noise comes from

The ring's slow white noise dominates, and 84 to 87% of the ring's noise at 1 MHz comes from
shared devices. Their current noise reaches every stage's tail at once and unfiltered, so it moves
the ring's frequency as white FM noise, which the loop removes only below its bandwidth of about
10 MHz (doc/notes/budget-bias-noise.md). The largest single source is the band current's PMOS
mirror (Nband_p, 18.7 to 23.4%), then the band DAC (Noffset and the bit devices), the ring's
reference and input mirrors (Nout_ring, Nring_ref_p and Nib, 5.5 to 6.5% each) and the fine
steering's tap resistors. The reference runs four times the current that the bands need, which
quartered its mirrors' share. A first-order filter on the shared tail gate is the next step for the
rest, and is not built.
