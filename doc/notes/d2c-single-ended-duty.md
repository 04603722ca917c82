# Single-ended centring missed the ring's crossing

The first self-centring buffer coupled each ring node into a plain inverter held at its trip point
by its feedback resistor, with weak cross-coupled inverters (half the squaring inverters' fins)
joining the two sides. At tt the four clocks' duty was 51.06 to 51.83% (bench at 4.54 GHz, schematic).

The ring's single-ended waveform is not symmetric. Each diode-loaded output sits above its own mean
for only 43% of a cycle (ph0p from 0.410 to 0.656 V, mean 0.514 V), while the differential waveform
crosses zero at exactly 50%. Each side switched at its own mean, 7% of a cycle (about 16 ps at
4.5 GHz) from the differential crossing, and the weak cross-coupling averaged the two sides only in
part. The high-gain inverter also clipped, so the feedback could not keep its input at the trip
point either.

The first stage is now linear (diode loads, gain near 5), so the difference of its two outputs keeps
the differential crossing (49.99% duty at tt). A differential stage with diode and cross-coupled
loads (common-mode gain near 1, differential gain near 4) and squaring inverters with equal
cross-coupling follow. The duty at tt is now 49.78 to 50.02%.
