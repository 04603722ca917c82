# No device current in a transient

A `save @n.xdut.ntail[id]` in the buffer bench failed with "no such parameter id", and `ids` saved
an empty vector, so a transient measure of it read 0. The kit's devices are OSDI models, whose
operating-point parameters (ids, vdssat, gm) can be read after an `op` but are not saved as vectors
in a transient. benches/d2c_buffer.sp reads the tail current at the operating point with the pair
balanced, and gives the buffer's whole supply current from its own zero-volt source.
