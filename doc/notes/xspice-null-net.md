# XSPICE reads the net `null` as no connection

The first behavioural loop stopped at parsing with "NULL connection found where not allowed". pll_core
names the null comparator's output net `null`, and XSPICE treats that name on any code-model port as
an open pin. The behavioural comparator now drives an internal node and reaches `null` through a
100 ohm resistor. Any XSPICE bridge or d_cosim port that reads this net needs the same resistor, or the
net must be renamed.
