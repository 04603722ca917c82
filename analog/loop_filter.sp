.subckt loop_filter vdd vss iout vctrl iso preset vmid

* FILTER
Rzero vctrl zero {8.7k*r_spread}
C1 zero vss {10p*c_spread}
C2 vctrl vss {0.2p*c_spread}

* CONTROL PHASES
Niso_inv_n iso_b iso vss vss nmos_lvt l=20n nfin=1  $ static controls, minimum size
Niso_inv_p iso_b iso vdd vdd pmos_lvt l=20n nfin=1
Npre_inv_n preset_b preset vss vss nmos_lvt l=20n nfin=1
Npre_inv_p preset_b preset vdd vdd pmos_lvt l=20n nfin=1

* PUMP SWITCH
* rvt at twice minimum length keeps the held filter's leakage low, and the switch only carries
* pump current, so its resistance hardly matters.
Niso_n iout iso_b vctrl vss nmos_rvt l=40n nfin=4  $ under 10 kohm over the window at ss, 2 gates in series
Niso_p iout iso vctrl vdd pmos_rvt l=40n nfin=4 $ 2 gates in series

* PRESET SWITCH
Npre_n vctrl preset vmid vss nmos_rvt l=40n nfin=4  $ small beside R, so preset settles in about 150 ns, 2 gates in series
Npre_p vctrl preset_b vmid vdd pmos_rvt l=40n nfin=4 $ 2 gates in series

* WIRE LOADS
Cw_zero zero vss {0.15f*wire}
Cw_iso_b iso_b vss {0.15f*wire}
Cw_preset_b preset_b vss {0.15f*wire}
.ends
