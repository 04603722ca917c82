# Sampler transfer in the relock bench's wake run

The relock bench measures the sampler transfer in the same transient as the wake phase, on
reference edges placed a whole number of ring periods plus a fraction apart, so each sample lands a
fraction of a period later on the ring than the one before. The first version placed the edges one
ring period plus a sixteenth apart (266 ps at 4 GHz) to keep the run short.

At ss and 125 C the sampling instants then stepped along the ring by 16.0, 16.5, 17.6, 20.7, 31.8
and 4.0 ps in turn, where every step should be 250 ps / 16 = 15.6 ps. The held values were smooth in
time, so the errors were wrong and not the samples. With a reference edge every 266 ps the track
switches open and close at nearly the ring frequency, and their charge moves the isolation stage's
zero crossings by up to about 15 ps. The curve then showed a local slope of 7 mV/ps beside 3.9
mV/ps, which no sampler gives.

The edges are now two ring periods plus a twelfth apart (521 ps), as the model bench's transfer
already keeps four periods between edges. Twelve points still put three within an eighth of a
period of the null, which the slope fit needs. At ss and 125 C the steps are then 20.8 ps (250 ps /
12) within 0.4 ps, except three beside the crossing (19.1, 26.1 and 17.8 ps), where a sample's own
switch charge moves the crossing nearest to it. The model bench's transfer shows the same near its
crossing.
