.subckt d2c_buffer vdd vss inp inn out vbn
.param ccouple=8f rfeed=20meg

* INPUT COUPLING
Cc_p inp ap {ccouple*c_spread}
Cc_n inn an {ccouple*c_spread}

* SELF-BIASED INVERTERS
* Each feedback resistor holds its inverter's input at that inverter's own trip point, so both
* sides switch at the centre of their input swing whatever the ring's common mode.
Nn1p bp ap vss vss nmos_lvt l=20n nfin=12
Np1p bp ap vdd vdd pmos_lvt l=20n nfin=16
Nln1p bp bp vss vss nmos_lvt l=20n nfin=3
Nlp1p bp bp vdd vdd pmos_lvt l=20n nfin=4
Rf_p bp ap {rfeed*r_spread}
Nn1n bn an vss vss nmos_lvt l=20n nfin=12
Np1n bn an vdd vdd pmos_lvt l=20n nfin=16
Nln1n bn bn vss vss nmos_lvt l=20n nfin=3
Nlp1n bn bn vdd vdd pmos_lvt l=20n nfin=4
Rf_n bn an {rfeed*r_spread}

* SQUARING
Nn2p cp bp vss vss nmos_lvt l=20n nfin=8
Np2p cp bp vdd vdd pmos_lvt l=20n nfin=10
Nn2n cn bn vss vss nmos_lvt l=20n nfin=8
Np2n cn bn vdd vdd pmos_lvt l=20n nfin=10

* CROSS COUPLING
Nkn1 cp cn vss vss nmos_lvt l=20n nfin=8
Nkp1 cp cn vdd vdd pmos_lvt l=20n nfin=10
Nkn2 cn cp vss vss nmos_lvt l=20n nfin=8
Nkp2 cn cp vdd vdd pmos_lvt l=20n nfin=10

* DRIVERS
Ndn1 out cn vss vss nmos_lvt l=20n nfin=18
Ndp1 out cn vdd vdd pmos_lvt l=20n nfin=20
Ndn2 outb cp vss vss nmos_lvt l=20n nfin=18  $ keeps cp loaded like cn
Ndp2 outb cp vdd vdd pmos_lvt l=20n nfin=20

Cw_ap ap vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_bp bp vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_cp cp vss {0.15f*wire}
Cw_cn cn vss {0.15f*wire}
Cl_outb outb vss {2f*wire}
.ends d2c_buffer
