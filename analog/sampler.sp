.subckt sampler vdd vss ref inp inn ib holdp holdn

* BIAS
Nbias ib ib vss vss nmos_slvt l=20n nfin=2  $ 10 uA from bias, 5 uA per fin
Ntail tail ib vss vss nmos_slvt l=20n nfin=8  $ 40 uA at the bias density

* ISOLATION STAGE
* Diode loads keep the gain near the n/p gm ratio and set the output common mode one Vsg below vdd.
Nin_p ison inp tail vss nmos_slvt l=20n nfin=4  $ 0.2 fF on the ring node, 7 mV sigma offset
Nin_n isop inn tail vss nmos_slvt l=20n nfin=4
Nld_p isop isop vdd vdd pmos_slvt l=20n nfin=4  $ equal fins to the pair for a gain near 1
Nld_n ison ison vdd vdd pmos_slvt l=20n nfin=4

* CLOCK PHASES
Nrefb_n refb ref vss vss nmos_lvt l=20n nfin=2  $ drives four 3-fin switch gates in a few ps
Nrefb_p refb ref vdd vdd pmos_lvt l=20n nfin=2
Nrefd_n refd refb vss vss nmos_lvt l=20n nfin=2
Nrefd_p refd refb vdd vdd pmos_lvt l=20n nfin=2

* TRACK SWITCHES
* lvt keeps the held value's leakage low at 125 C
Ntrk_pn isop refb holdp vss nmos_lvt l=20n nfin=3  $ about 10 ps with the hold cap
Ntrk_pp isop refd holdp vdd pmos_lvt l=20n nfin=3
Ntrk_nn ison refb holdn vss nmos_lvt l=20n nfin=3
Ntrk_np ison refd holdn vdd pmos_lvt l=20n nfin=3
Chold_p holdp vss {2f*c_spread}  $ 1.4 mV rms kT/C a side
Chold_n holdn vss {2f*c_spread}

* HOLD-PHASE BALLAST
* While ref is high an equal capacitor replaces the hold capacitor on the isolation output, so
* the stage gain, and with it the Miller capacitance seen by the ring, is the same in both phases.
Nbal_pn isop refd ballp vss nmos_lvt l=20n nfin=3
Nbal_pp isop refb ballp vdd pmos_lvt l=20n nfin=3
Nbal_nn ison refd balln vss nmos_lvt l=20n nfin=3
Nbal_np ison refb balln vdd pmos_lvt l=20n nfin=3
Cball_p ballp vss {2.2f*c_spread}  $ hold cap plus the pump's input gate
Cball_n balln vss {2.2f*c_spread}

* WIRE LOADS
Cw_tail tail vss {0.15f*wire}
Cw_isop isop vss {0.15f*wire}
Cw_ison ison vss {0.15f*wire}
Cw_refb refb vss {0.15f*wire}
Cw_refd refd vss {0.15f*wire}
Cw_ballp ballp vss {0.15f*wire}
Cw_balln balln vss {0.15f*wire}
.ends
