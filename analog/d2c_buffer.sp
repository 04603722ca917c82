.subckt d2c_buffer vdd vss inp inn out vbn
.param ccouple=18f rfeed=200k

* INPUT COUPLING
Cc_p inp ap {ccouple*c_spread}
Cc_n inn an {ccouple*c_spread}

* FIRST STAGE
* Each feedback resistor holds its stage's input at that stage's own trip point, so the ring's
* common mode never reaches it and its threshold offset is divided by its gain. The diode loads keep
* the gain near 5, linear through the crossing, so the two outputs keep the ring's differential
* crossing. The resistor sets the coupling's time constant near 1.5 ns, so after the ring's forced
* start every coupling recovers within two reference cycles with nothing switched on the ring.
Nn1p bp ap vss vss nmos_lvt l=20n nfin=18
Np1p bp ap vdd vdd pmos_lvt l=20n nfin=24
Nln1p bp bp vss vss nmos_lvt l=20n nfin=3
Nlp1p bp bp vdd vdd pmos_lvt l=20n nfin=3
Rf_p bp ap {rfeed*r_spread}
Nn1n bn an vss vss nmos_lvt l=20n nfin=18
Np1n bn an vdd vdd pmos_lvt l=20n nfin=24
Nln1n bn bn vss vss nmos_lvt l=20n nfin=3
Nlp1n bn bn vdd vdd pmos_lvt l=20n nfin=3
Rf_n bn an {rfeed*r_spread}

* DIFFERENTIAL STAGE
* Diode loads and weaker cross-coupled inverters give the two sides a differential gain near 4 and a
* common-mode gain near 1, which strips the even harmonics of the ring's single-ended waveform.
Nn2p cp bp vss vss nmos_lvt l=20n nfin=24
Np2p cp bp vdd vdd pmos_lvt l=20n nfin=30
Nn2n cn bn vss vss nmos_lvt l=20n nfin=24
Np2n cn bn vdd vdd pmos_lvt l=20n nfin=30
Nldn2p cp cp vss vss nmos_lvt l=20n nfin=9
Nldp2p cp cp vdd vdd pmos_lvt l=20n nfin=12
Nldn2n cn cn vss vss nmos_lvt l=20n nfin=9
Nldp2n cn cn vdd vdd pmos_lvt l=20n nfin=12
Nkn2p cp cn vss vss nmos_lvt l=20n nfin=6   $ 0.7 of the diode: gain without latching
Nkp2p cp cn vdd vdd pmos_lvt l=20n nfin=9
Nkn2n cn cp vss vss nmos_lvt l=20n nfin=6
Nkp2n cn cp vdd vdd pmos_lvt l=20n nfin=9

* SQUARING
Nn3p dp cp vss vss nmos_lvt l=20n nfin=24
Np3p dp cp vdd vdd pmos_lvt l=20n nfin=30
Nn3n dn cn vss vss nmos_lvt l=20n nfin=24
Np3n dn cn vdd vdd pmos_lvt l=20n nfin=30
Nkn3p dp dn vss vss nmos_lvt l=20n nfin=24
Nkp3p dp dn vdd vdd pmos_lvt l=20n nfin=30
Nkn3n dn dp vss vss nmos_lvt l=20n nfin=24
Nkp3n dn dp vdd vdd pmos_lvt l=20n nfin=30

* DRIVERS
Ndn1 out dp vss vss nmos_lvt l=20n nfin=17
Ndp1 out dp vdd vdd pmos_lvt l=20n nfin=20
Ndn2 outb dn vss vss nmos_lvt l=20n nfin=17  $ keeps dn loaded like dp
Ndp2 outb dn vdd vdd pmos_lvt l=20n nfin=20

Cw_ap ap vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_bp bp vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_cp cp vss {0.15f*wire}
Cw_cn cn vss {0.15f*wire}
Cw_dp dp vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cl_outb outb vss {2f*wire}
.ends d2c_buffer
