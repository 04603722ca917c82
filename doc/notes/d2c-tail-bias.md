# Buffer tail current followed supply and corner

The d2c_buffer's tail device had its gate at vdd. It sat in triode (0.2 to 0.24 V across it against
a vdsat of 0.34 to 0.40 V), so it acted as a resistor, and with the inputs balanced at 0.51 V its
current was 124 uA at tt, 84 uA at ss and 180 uA at ff (operating point of one buffer). The buffer
delay then moved from 28 ps at ff to 50 ps at ss.

The tail is now a 16-fin lvt device mirrored 8:1 from a 2-fin diode in the bias block (vbn_buf),
which a 6-fin copy of the constant-gm core feeds with 15 uA. The tail current is 111, 109 and
116 uA at tt, ss and ff (benches/d2c_buffer.sp). With 0.22 V across it the tail is saturated at tt
and ff (vdssat 0.17 and 0.14 V) and at the edge of saturation at ss (0.216 V). A first try with rvt
devices gave 106 uA at tt and no more headroom at ss, so the devices are lvt.

The delay at ss rose from 50.5 to 55.8 ps although the tail current rose by 30%. The larger current
pulls the load diodes' common mode down (dn at 0.294 V against 0.323 V before, at ss), and the
squaring inverters switch later. A 5-fin copy (about 95 uA) gave 52.8 ps at ss but moved the duty at
ff to 51.5%, so we kept 6 fins. Duty stays within 48.9 to 51.3% over the bench's cases at every
corner, against 50.1 to 51.2% before.
