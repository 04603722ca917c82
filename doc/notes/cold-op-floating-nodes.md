# Operating point fails at ff, -40 C

The null comparator and gm pump benches stopped at ff with "Transient op failed, timestep too small",
and in the gm pump bench the failure came and went from one width code to the next. Several nets in
these blocks connect only to off devices at DC: the sampler's ballast capacitors while ref is low, its
hold capacitors while ref is high, the StrongARM tail while clk is low, and the pump's unused code
capacitors. At -40 C the off currents are so small that the matrix is nearly singular, and neither
gmin nor source stepping rescued it.

- The gm pump now ties both plates of an unused code capacitor to the ramp, so that net has a DC path.
- The sampler, gm pump and comparator benches set `rshunt=1e10`. With 1e12 the pump bench still
  failed for some codes. 10 Gohm moves a held value by about 20 uV in 1 ns, nearly all common mode.

Any deck that contains these blocks at the cold corner, the whole loop included, needs the same
option or node sets on those nets.
