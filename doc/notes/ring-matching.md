# Ring sized for matching

The ring keeps its topology (four stages with sub-feedback, band DAC on every tail, four steering
pairs), and every device that sets a stage's delay or the ring current is now sized for mismatch.
The stages and their tail currents are scaled from the first cut, the mirrors from the bias core to
the tails are long so that they run at a lower gm/ID, and the ring current comes from a beta
multiplier of its own in the bias block. Port lists of ring_stage, ring_vco and bias are unchanged,
and so are the bias block's other outputs and its BUFFER TAIL GATE section.

Every figure below is from the schematic. The ring bench figures come from
`signoff sim signoff/boxelder.toml ring --corner X` on commit cbc0b27 (later commits change only
comments and notes), and the mismatch figures from
`BOXELDER_MISMATCH_BLOCKS=bias,ring_vco,ring_stage BOXELDER_SAMPLES=6 BOXELDER_PRESET=B:V signoff sim
signoff/boxelder.toml mismatch --corner X` with the commit named in each table.

## Stages

Scaling a stage's fins and current together by k keeps its frequency and divides each offset's share
of the spacing by sqrt(k). We took k = 15 for the pairs and the tails. The loads were scaled by only 5,
so they run at three times the first cut's current density, and the cross-coupled share went from
0.7 to 0.8 of the diode. Both raise the swing: the differential amplitude at ss is 0.236 V where it
was 0.195 V, and the slope at the zero crossing 5.43 mV/ps where it was 4.89.

Offset sigma is 10 mV x sqrt(2/nfin):

| device | first cut (fins, sigma) | now (fins, sigma) |
|---|---|---|
| main and sub pairs, slvt 40 nm | 96, 1.44 mV | 1920, 0.32 mV |
| diode loads, slvt 40 nm | 48, 2.04 mV | 240, 0.91 mV |
| cross-coupled loads, slvt 40 nm | 34, 2.43 mV | 192, 1.02 mV |
| main tail, lvt | 52 at 40 nm, 1.96 mV | 1560 at 500 nm, 0.36 mV |
| sub tail, lvt | 17 at 40 nm, 3.43 mV | 510 at 500 nm, 0.63 mV |
| fine mirror output, lvt | 6 at 40 nm, 5.77 mV | 720 at 200 nm, 0.53 mV |

A tail's current error is its gm/ID times its offset. At 500 nm and about 1 uA a fin, gm/ID is 11.1 /V
at tt, 8.4 at ss and 14.6 at ff (an op sweep of single lvt diodes), so a main tail's current sigma is
0.36 mV x 8.4 /V = 0.30% at ss, against about 1.96 mV x 15 /V = 2.9% on the first cut.

The start device and its seven off copies grew with the stage current (240 fins each), so the load
on every phase stays equal.

## Ring current

The ring's current now comes from a beta multiplier of its own (Nring_core1, Nring_core2 and
Nring_pcore1/2 in bias.sp), so the shared core and every other consumer keep their currents. The core
runs near weak inversion with K = 8, where I R = n UT ln 8, and an input-referred offset dV of the
core moves the current by dV / (I R). The measured drop across Rring_core is 61.6, 80.5 and 49.1 mV at
tt, ss and ff (ring bench operating point). A current ratio error e between the two PMOS branches
adds n UT e = (I R / ln 8) e to dV.

Each mirror adds gm/ID times the root sum square of its two devices' offsets. The gm/ID values are
those of the op sweep at the density each device runs at (band 8, 16 units of 10 uA):

| stage of the ring current | devices (fins, length) | offsets | gm/ID tt, ss, ff (/V) | sigma tt, ss, ff (%) |
|---|---|---|---|---|
| ring core, NMOS pair | 256 and 2048, 40 nm | 0.88, 0.31 mV | weak inversion | 1.59, 1.21, 2.01 with the PMOS term |
| ring core, PMOS branches | 512 and 512, 1 um | 0.63, 0.63 mV | 10.7, 7.5, 14.9 | in the row above |
| output mirror Nring_pcore2 to Nout_ring | 512 and 512, 1 um | 0.63, 0.63 mV | 10.7, 7.5, 14.9 | 0.95, 0.66, 1.32 |
| Nib to the band DAC | 256 and 320, 1 um | 0.88, 0.79 mV | 11.2, 8.4, 14.7 | 1.33, 1.00, 1.74 |
| Nband_p to Ncopy_p | 640 and 640, 500 nm | 0.56, 0.56 mV | 14.1, 10.0, 19.2 | 1.11, 0.79, 1.52 |
| Ntail_bias to the eight tails | 160 and 8280, 500 nm | 1.12, 0.16 mV | 11.1, 8.4, 14.6 | 1.25, 0.95, 1.65 |
| fine sources and fine mirror, weighted by the fine share (at most 0.104 of a stage) | 520 and 640 at 500 nm, 384 and 2880 at 200 nm | | 14.1 and 25.2 at tt | 0.24, 0.18, 0.31 |
| root sum square | | | | 2.84, 2.11, 3.74 |

The estimate stays within the 4% budget at every corner, with ff closest to it.

The ring bench draws a threshold shift on Nib in its own copy of ring_vco to move the ring current by
12% either way, and reads the ring supply current at the operating point (band 8, mid-window):

| corner | ring current (mA) | shift for -12% (mV), ratio | shift for +12% (mV), ratio |
|---|---|---|---|
| tt | 7.185 | +13.12, 0.8805 | -12.65, 1.1203 |
| ss | 7.008 | +20.96, 0.8794 | -21.43, 1.1181 |
| ff | 7.447 | +9.89, 0.8796 | -9.28, 1.1194 |

Frequency follows the ring current as its 0.63 to 0.75 power (the shifted sweeps at the three
corners), so 4% of current sigma is about 2.8% of frequency.

## Range

The ring bench runs the band 0 bottom and the band 31 top, then both ends of every band that can reach
3.5 to 4.75 GHz (one band past each end), at the nominal current. At 12% less and 12% more current it
runs every other band and fills in the rest only where those leave part of the range uncovered, so its
f_low and f_high there come from that subset.

| figure | tt | ss | ff |
|---|---|---|---|
| uncovered_mhz, f_low_ghz, f_high_ghz, overlap_min | 0, 3.039, 5.437, 0.624 | 0, 3.322, 5.236, 0.520 | 0, 3.010, 5.534, 0.708 |
| at 12% less current: uncovered_mhz, f_low_ghz, f_high_ghz | 0, 3.096, 5.399 | 0, 3.241, 5.269 | 0, 3.022, 5.574 |
| at 12% more current: uncovered_mhz, f_low_ghz, f_high_ghz | 0, 3.098, 5.184 | 0, 3.360, 5.274 | 0, 3.098, 5.510 |
| preset band, vctrl | 7, 0.3519 V | 3, 0.3753 V | 9, 0.3953 V |
| kvco_min, kvco_mean, kvco_max (GHz/V), spread (%) | 1.851, 1.985, 2.089, 6.72 | 1.521, 1.761, 1.855, 13.6 | 1.851, 2.041, 2.25, 10.2 |
| Kvco at the preset (GHz/V) | 2.046 | 1.855 | 2.053 |
| stage-0 amplitude (V), slope (mV/ps) | 0.2899, 6.635 | 0.2356, 5.425 | 0.3049, 6.739 |
| ring power at the preset, ring core (mW) | 4.935, 0.259 | 3.479, 0.268 | 6.137, 0.271 |
| band 0 bottom, band 31 top (GHz) | 2.463, 8.209 | 3.113, 8.028 | 2.144, 7.424 |
| runs, CPU s, wall s | 77, 394, 213 | 73, 275, 145 | 83, 393, 217 |

The ring and its bias take 5.19 mW at tt at the preset (ring supply plus the ring core's three
branches), within the 6 mW budget. The rest of the bias block is unchanged. Kvco at the preset is now
the slope between the sweep points either side of the preset run, where it was taken 20 mV either
side; the two runs that gave it were dropped to keep the bench within its 8 CPU minutes a corner.

With every wire load doubled (`signoff sim signoff/boxelder.toml ring --corner ss --at wire=2`, 318
CPU s) the ss figures are 0 MHz uncovered, f_low 3.288 GHz, f_high 5.185 GHz and overlap 0.520, and
coverage holds at 12% either side of the current (f_low 3.326 GHz at 12% more, f_high 5.218 GHz at
12% less). Band 31 reaches 7.95 GHz, so L6 holds.

The amplitude stays within the 0.18 to 0.35 V that the redesigned buffer takes, from 0.236 V at ss to
0.305 V at ff. The bench does not print the ring's common mode. The whole loop drew 1.62 mW at tt
before, 0.45 mW of it the ring, so with the ring and its core at 5.19 mW it should draw about 6.4 mW,
which the loop bench has not measured.

## Mismatch of the bias and ring alone

Six samples (seeds 1 to 6), mismatch on bias, ring_vco and ring_stage only:

| run | preset | sample frequencies (GHz) | frequency sigma (%) | spacing sigma at the clocks, at the ring's crossings (deg) | worst spacing (deg) | duty (%) | CPU s |
|---|---|---|---|---|---|---|---|
| ss, k = 10 (commit 4b1105b) | 3, 0.3574 V | 3.964 to 4.056 | 0.93 | 0.948, 0.772 | 1.949 | 48.05 to 50.77 | 373 |
| ss, loads of ring_stage only (4b1105b) | 3, 0.3574 V | 3.983 to 4.006 | | 0.637, 0.524 | 1.569 | | 317 |
| ss, k = 15 (8fc5ad3) | 3, 0.3753 V | 3.970 to 4.061 | 0.93 | 0.788, 0.647 | 1.585 | 48.13 to 50.76 | 323 |
| ss, bias and ring_vco only, k = 15 (ea0a147) | 3, 0.3753 V | 3.963 to 4.065 | 0.91 | 0.138, 0.084 | 0.275 | 48.63 to 50.72 | 334 |
| tt, k = 15 (ea0a147) | 7, 0.3519 V | 3.903 to 4.100 | 2.08 | 0.866, 0.720 | 2.314 | 49.20 to 52.52 | 358 |
| ff, k = 15 (8fc5ad3) | 9, 0.3953 V | 3.881 to 4.167 | 2.99 | 1.006, 0.872 | 2.771 | 49.58 to 54.54 | 409 |

Nominal frequencies at the presets were 3.9956 and 3.9987 GHz at ss, 3.9895 GHz at tt and
3.9920 GHz at ff. Taking frequency as the 0.65 power of current at ss, the 0.70 power at tt and the
0.73 power at ff, the frequency spread estimates a ring-current sigma of 1.4%, 3.0% and 4.1% at ss,
tt and ff, against 2.1%, 2.8% and 3.7% from the arithmetic. Six samples give a sigma only
to within a factor of about two, and the stage devices add to the frequency spread, so ff sits at the
4% budget rather than clearly within it. On the first design the bias block alone spread the samples
from 3.20 to 4.47 GHz at ss.

At ff seed 6 raises all four duty cycles together to 54.3 to 54.5%, above the 52.5% row, while its
spacing errors stay under 0.5 deg. The same seed gives 52.3 to 52.5% at tt and 50.7% at ss, and the
run with bias and ring_vco alone shows the same common shift (seeds 1 and 6 at ss). A shift common
to every buffer points at the shared buffer tail gate in the bias block (Nbuf_diode has two fins).
That section belongs to the buffer, and we did not split the bias block's devices further.

## Spacing budget not met

The ring's share of the spacing sigma at ss is 0.79 deg against its 0.5 deg budget. Going from k = 10
to 15 cut it from 0.948 to 0.788 deg, as sqrt(10/15) = 0.82 predicts. Scaling alone would need
k = 15 x (0.788 / 0.5)^2 = 37, about 12 mW of ring power at tt, twice the 6 mW that the ring may take.
The tail mirrors, band DAC, steering and bias together now give only
0.138 deg (the first cut's ring_vco gave 1.60 deg), so the stage pairs and loads set the ring's
share. The loads alone gave 0.637 of the 0.948 deg at k = 10, which is 45% of the variance, so they
are the next thing to change. A longer load runs at a lower gm/ID for the same fins and offset, which lowers
its input-referred offset without more current, but it loads every ring node with more gate and we
have not simulated it.

## Not run

- The loop, relock and model benches have not been run on this ring. The tuning gain moved from 1.72,
  1.68 and 1.69 GHz/V (kvco_mean at tt, ss and ff) to the figures above, and the ring current from
  0.64 to about 7 mA, so the loop figures must be measured again.
- The mismatch bench with every device drawn, and with 20 samples.
- A filter on the tail mirror gate for the bias noise (doc/notes/budget-bias-noise.md). The tail_bias
  node now carries the gates of 8280 fins at 500 nm, so its pole has moved down, but we have not
  measured it.
