.subckt lane_load vss vdd a y

* INVERTER
* Same devices and fins as INVx4_ASAP7_75t_R, which has four fingers of three fins a side.
Nn1 y a vss vss nmos_rvt l=20n nfin=3
Nn2 y a vss vss nmos_rvt l=20n nfin=3
Nn3 y a vss vss nmos_rvt l=20n nfin=3
Nn4 y a vss vss nmos_rvt l=20n nfin=3
Np1 y a vdd vdd pmos_rvt l=20n nfin=3
Np2 y a vdd vdd pmos_rvt l=20n nfin=3
Np3 y a vdd vdd pmos_rvt l=20n nfin=3
Np4 y a vdd vdd pmos_rvt l=20n nfin=3

* CELL PARASITICS
* Totals of the kit cell's extracted layout capacitance, lumped. They are fixed like the kit's own
* extraction, so they take no c_spread. The input to output coupling carries the Miller charge.
Ca a vss 0.422f
Cay a y 0.286f
Cy y vss 0.102f
.ends lane_load
