# The bias block's noise sets the ring's jitter

The first jitter budget at tt gave about 18 ps rms against the specification's 4 ps, and 97% of the
power is the ring's white term. The held runs show why: at 1 MHz, 96% of the ring's noise comes from
devices that every stage shares (the beta multiplier's core, Nout_ring, Nib, the band and tail
mirrors), not from the stages themselves.

## Arithmetic

- The shared devices put 5.2e-11 A/sqrt(Hz) into stage 0's two held nodes together at 1 MHz, nearly
  the same at every point of the cycle, so it is the tail current's own noise.
- The ring draws 0.445 mW at 0.7 V at the preset, 636 uA, so a stage carries at most 160 uA. The
  relative noise is at least 5.2e-11 / 160e-6 = 3.3e-7 per sqrt(Hz).
- One band step at the preset (band 8 to 9, model/fits/tt.json) moves the ring from 3.998 to
  4.155 GHz (3.9%) for 2.5 uA more of 42.5 uA (5.9%), so df/f = 0.67 dI/I.
- Every stage's tail moves together, so the frequency noise is 0.67 x 3.3e-7 x 4.0e9 Hz = 884 Hz per
  sqrt(Hz), S_f = 7.8e5 Hz^2/Hz, and L(f) = S_f / (2 f^2) = -64.1 dBc/Hz at 1 MHz. The budget gives
  -60.4 dBc/Hz (flicker included) from the impulse sensitivity, within 4 dB of this check.
- The loop removes the ring's noise below its bandwidth f_c = 10.7 MHz. With a sharp high-pass at
  f_c, the jitter is sqrt(2 x S_f / (2 f_c)) / (2 pi f_out) = sqrt(7.8e5 / 1.07e7) / (2 pi x 4e9) =
  10.7 ps. The budget's 17.6 ps also holds the peaking of 1 / (1 + G) near f_c.

## Cause

The bias block's output current reaches every tail through four mirrors (Nout_ring, Nib, Nband_p and
Ncopy_p, Ntail_bias) with no filtering, and the tail gate node carries the noise of all of them to
all eight tails at once. Its noise rolls off only at a few tens of MHz, above the loop's bandwidth.

## Fix (not made here)

To meet 4 ps the shared white term must fall by (17.6 / 3.5)^2 = 25 in power. A first-order filter on
the tail mirror's gate with its pole at f_p scales the shared noise above f_c by about
f_p^2 / (3 f_c^2): at f_p = 1 MHz that is 0.3% of the power, about 1 ps. The tail's own devices and
the stages' noise stay. The ring has not been changed for the estimate, so this stays open.
