.subckt d2c_buffer vdd vss inp inn out vbn

* INPUT PAIR
Nin1 dn inp tail vss nmos_lvt l=20n nfin=32   $ 32 fins: 2.5 mV threshold sigma a device, for quadrature
Nin2 dp inn tail vss nmos_lvt l=20n nfin=32
Ntail tail vbn vss vss nmos_lvt l=40n nfin=16 $ 8:1 from the bias diode; 16 fins hold vdssat at or below the 0.22 V across it

* LOADS
Npd1 dn dn vdd vdd pmos_lvt l=20n nfin=6
Npd2 dp dp vdd vdd pmos_lvt l=20n nfin=6
Npx1 dn dp vdd vdd pmos_lvt l=20n nfin=4   $ cross-coupled share: gain near 4 without latching
Npx2 dp dn vdd vdd pmos_lvt l=20n nfin=4

* SQUARING
Nsn1 mp dp vss vss nmos_lvt l=20n nfin=4
Nsp1 mp dp vdd vdd pmos_lvt l=20n nfin=4
Nsn2 mn dn vss vss nmos_lvt l=20n nfin=4
Nsp2 mn dn vdd vdd pmos_lvt l=20n nfin=4

* CROSS COUPLING
Nkn1 mp mn vss vss nmos_lvt l=20n nfin=2
Nkp1 mp mn vdd vdd pmos_lvt l=20n nfin=2
Nkn2 mn mp vss vss nmos_lvt l=20n nfin=2
Nkp2 mn mp vdd vdd pmos_lvt l=20n nfin=2

* DRIVERS
Ndn1 out mp vss vss nmos_lvt l=20n nfin=8
Ndp1 out mp vdd vdd pmos_lvt l=20n nfin=8
Ndn2 outb mn vss vss nmos_lvt l=20n nfin=8   $ dummy driver keeps mn loaded like mp
Ndp2 outb mn vdd vdd pmos_lvt l=20n nfin=8

Cw_tail tail vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_dp dp vss {0.15f*wire}
Cw_mp mp vss {0.15f*wire}
Cw_mn mn vss {0.15f*wire}
* The dummy driver carries a phase line of its own, so mn sees the Miller load of mp. Left at
* 0.15 fF the node also stopped trap at the fast corner.
Cl_outb outb vss {2f*wire}
.ends d2c_buffer
