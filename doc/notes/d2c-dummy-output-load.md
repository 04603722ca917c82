# Buffer dummy output left almost unloaded

The d2c_buffer's dummy driver (outb), which keeps the squaring node mn loaded like mp, drove only its
0.15 fF local-net capacitance. Its Miller feedback onto mn was then unlike the real driver's, and the
fast node was where trap stopped with "timestep too small": the loop's phase run at the fast corner
stopped at 0.92 ns with a 2 ps step. We gave outb a 2 fF line like the real output. The phase run then
went through, and a standalone pair of buffers ran at a 4 ps step where it had stopped before.
