.subckt d2c_dummy vdd vss inp inn
.param ccouple=18f rfeed=200k

* INPUT COUPLING
Cc_p inp ap {ccouple*c_spread}
Cc_n inn an {ccouple*c_spread}

* FIRST STAGE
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
* The buffer's second stage with its loads, so the first stage swings, and loads the ring through its
* Miller capacitance, exactly as in the buffer.
Nn2p cp bp vss vss nmos_lvt l=20n nfin=24
Np2p cp bp vdd vdd pmos_lvt l=20n nfin=30
Nn2n cn bn vss vss nmos_lvt l=20n nfin=24
Np2n cn bn vdd vdd pmos_lvt l=20n nfin=30
Nldn2p cp cp vss vss nmos_lvt l=20n nfin=9
Nldp2p cp cp vdd vdd pmos_lvt l=20n nfin=12
Nldn2n cn cn vss vss nmos_lvt l=20n nfin=9
Nldp2n cn cn vdd vdd pmos_lvt l=20n nfin=12
Nkn2p cp cn vss vss nmos_lvt l=20n nfin=6
Nkp2p cp cn vdd vdd pmos_lvt l=20n nfin=9
Nkn2n cn cp vss vss nmos_lvt l=20n nfin=6
Nkp2n cn cp vdd vdd pmos_lvt l=20n nfin=9
Cg_p cp vss {3.6f*c_spread}   $ gate load of the squaring inverters
Cg_n cn vss {3.6f*c_spread}

Cw_ap ap vss {0.15f*wire}
Cw_an an vss {0.15f*wire}
Cw_bp bp vss {0.15f*wire}
Cw_bn bn vss {0.15f*wire}
Cw_cp cp vss {0.15f*wire}
Cw_cn cn vss {0.15f*wire}
.ends d2c_dummy
