.subckt gm_pump vdd vss ref holdp holdn pulse2 pulse1 pulse0 pump_en ib iout

* BIAS
Nbias ib ib vss vss nmos_slvt l=20n nfin=2  $ 10 uA from bias
Ntail tail ib vss vss nmos_slvt l=20n nfin=2  $ 10 uA

* TRANSCONDUCTOR
* The down copy runs its NMOS diode at about vdd/2, so at mid-window both output devices see the
* same drain voltage as their diodes and channel-length modulation cancels.
Nin_p up_gate holdp tail vss nmos_slvt l=20n nfin=4  $ low density for gm/Id near 18
Nin_n dn_mir holdn tail vss nmos_slvt l=20n nfin=4
Nup_dio up_gate up_gate vdd vdd pmos_slvt l=20n nfin=4
Nup_src up_node up_gate vdd vdd pmos_slvt l=20n nfin=3  $ 3:4 sets Gm near 90 uS
Ndn_dio dn_mir dn_mir vdd vdd pmos_slvt l=20n nfin=4
Ndn_cpy dn_gate dn_mir vdd vdd pmos_slvt l=20n nfin=3
Ndn_ndio dn_gate dn_gate vss vss nmos_rvt l=20n nfin=2  $ rvt puts this node near 0.35 V
Ndn_snk dn_node dn_gate vss vss nmos_rvt l=20n nfin=2

* OUTPUT STEERING
* Both mirrors run all the time and are steered into a parking node between pulses, so the pulse
* edges carry no mirror settling. The parking node sits near mid-rail, close to the filter node.
Nup_on up_node pulse_b iout vdd pmos_lvt l=20n nfin=2  $ small, for little charge injection into iout
Nup_off up_node pulse park vdd pmos_lvt l=20n nfin=2
Ndn_on dn_node pulse iout vss nmos_lvt l=20n nfin=2
Ndn_off dn_node pulse_b park vss nmos_lvt l=20n nfin=2
Npark_p park park vdd vdd pmos_lvt l=20n nfin=1  $ a few uA, absorbs the up and down difference
Npark_n park park vss vss nmos_lvt l=20n nfin=1

* REFERENCE EDGE
Nr1_n r1 ref vss vss nmos_lvt l=20n nfin=1
Nr1_p r1 ref vdd vdd pmos_lvt l=20n nfin=1
Nr2_n r2 r1 vss vss nmos_lvt l=20n nfin=1
Nr2_p r2 r1 vdd vdd pmos_lvt l=20n nfin=1

* WIDTH RAMP
* A 20 uA source charges the ramp from the ref edge, and the code adds capacitance to it through
* bottom-plate switches, so the width grows linearly with the code.
Nrb_n pbias ib vss vss nmos_slvt l=20n nfin=2
Nrb_p pbias pbias vdd vdd pmos_slvt l=20n nfin=2
Nramp_src ramp_src pbias vdd vdd pmos_slvt l=20n nfin=4  $ 20 uA
Nramp_sw ramp r1 ramp_src vdd pmos_lvt l=20n nfin=2
Nramp_rst ramp r1 vss vss nmos_lvt l=20n nfin=2  $ clears 19 fF well inside the track phase
* The capacitors set the loop bandwidth of the reset code 2 (128 ps at tt) in the middle of 9 to
* 13 MHz over the corners (doc/notes/reset-code-bandwidth.md).
Cramp ramp vss {1.69f*c_spread}  $ sets code 0 near 57 ps
Ccode0 ramp bot0 {2.53f*c_spread}  $ about 40 ps per code step
Ccode1 ramp bot1 {5.06f*c_spread}
Ccode2 ramp bot2 {10.12f*c_spread}
Nbot0 bot0 pulse0 vss vss nmos_lvt l=20n nfin=1
Nbot1 bot1 pulse1 vss vss nmos_lvt l=20n nfin=1
Nbot2 bot2 pulse2 vss vss nmos_lvt l=20n nfin=2  $ carries the largest share of the ramp current

* UNUSED CODE CAPACITORS
* An unused capacitor has both plates tied to the ramp. Left floating, its bottom plate has no DC
* path, which leaves the operating point badly conditioned at -40 C.
Ninv0_n code0_b pulse0 vss vss nmos_lvt l=20n nfin=1
Ninv0_p code0_b pulse0 vdd vdd pmos_lvt l=20n nfin=1
Ninv1_n code1_b pulse1 vss vss nmos_lvt l=20n nfin=1
Ninv1_p code1_b pulse1 vdd vdd pmos_lvt l=20n nfin=1
Ninv2_n code2_b pulse2 vss vss nmos_lvt l=20n nfin=1
Ninv2_p code2_b pulse2 vdd vdd pmos_lvt l=20n nfin=1
Nshort0 bot0 code0_b ramp vss nmos_lvt l=20n nfin=1
Nshort1 bot1 code1_b ramp vss nmos_lvt l=20n nfin=1
Nshort2 bot2 code2_b ramp vss nmos_lvt l=20n nfin=1

* PULSE
Nstop_n stop_b ramp vss vss nmos_lvt l=20n nfin=1
Nstop_p stop_b ramp vdd vdd pmos_lvt l=20n nfin=1
Nnd_a pulse_b r2 nd1 vss nmos_lvt l=20n nfin=2
Nnd_b nd1 stop_b nd2 vss nmos_lvt l=20n nfin=2
Nnd_c nd2 pump_en vss vss nmos_lvt l=20n nfin=2
Nnd_pa pulse_b r2 vdd vdd pmos_lvt l=20n nfin=1
Nnd_pb pulse_b stop_b vdd vdd pmos_lvt l=20n nfin=1
Nnd_pc pulse_b pump_en vdd vdd pmos_lvt l=20n nfin=1
Npl_n pulse pulse_b vss vss nmos_lvt l=20n nfin=1
Npl_p pulse pulse_b vdd vdd pmos_lvt l=20n nfin=1

* WIRE LOADS
Cw_tail tail vss {0.15f*wire}
Cw_up_gate up_gate vss {0.15f*wire}
Cw_dn_mir dn_mir vss {0.15f*wire}
Cw_dn_gate dn_gate vss {0.15f*wire}
Cw_up_node up_node vss {0.15f*wire}
Cw_dn_node dn_node vss {0.15f*wire}
Cw_park park vss {0.15f*wire}
Cw_r1 r1 vss {0.15f*wire}
Cw_r2 r2 vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_ramp_src ramp_src vss {0.15f*wire}
Cw_ramp ramp vss {0.15f*wire}
Cw_bot0 bot0 vss {0.15f*wire}
Cw_bot1 bot1 vss {0.15f*wire}
Cw_bot2 bot2 vss {0.15f*wire}
Cw_code0_b code0_b vss {0.15f*wire}
Cw_code1_b code1_b vss {0.15f*wire}
Cw_code2_b code2_b vss {0.15f*wire}
Cw_stop_b stop_b vss {0.15f*wire}
Cw_nd1 nd1 vss {0.15f*wire}
Cw_nd2 nd2 vss {0.15f*wire}
Cw_pulse_b pulse_b vss {0.15f*wire}
Cw_pulse pulse vss {0.15f*wire}
.ends
