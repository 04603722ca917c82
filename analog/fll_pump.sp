.subckt fll_pump vdd vss up dn fll_en ib iout

* BIAS
Nbias ib ib vss vss nmos_rvt l=40n nfin=10                 $ 1 uA a fin from the 10 uA input, 2 gates in series
Nsrc_ref src_gate ib vss vss nmos_rvt l=40n nfin=3         $ 3 uA into the source mirror, 2 gates in series
Npref src_gate src_gate vdd vdd pmos_rvt l=40n nfin=3 $ 2 gates in series

* SOURCE
Npsrc src_top src_gate_on vdd vdd pmos_rvt l=40n nfin=3 $ 2 gates in series
Npsw iout up_on_n src_top vdd pmos_lvt l=20n nfin=2

* SINK
Nnsw1 iout dn sink_mid vss nmos_lvt l=20n nfin=2
Nnsw2 sink_mid fll_en sink_bot vss nmos_lvt l=20n nfin=2
Nnsnk sink_bot sink_gate vss vss nmos_rvt l=40n nfin=3 $ 2 gates in series

* STANDBY CUT
* While fll_en is low both output mirrors are turned off at their gates, and the node between each
* mirror and its switch stack is clamped to the far rail (src_top to vss, sink_bot to vdd). Every
* device between a clamp and the floating pump node is then reverse biased, whatever up and dn do.
* With the source mirror on and only Npsw's off current holding it back, the pump node charged
* toward vdd in standby. None of these devices carries current while enabled.
Nen_inv_n fll_en_b fll_en vss vss nmos_lvt l=20n nfin=1
Nen_inv_p fll_en_b fll_en vdd vdd pmos_lvt l=20n nfin=1
Npass_src src_gate_on fll_en_b src_gate vdd pmos_rvt l=20n nfin=1
Noff_src src_gate_on fll_en vdd vdd pmos_rvt l=40n nfin=1 $ 2 gates in series
Npass_snk sink_gate fll_en ib vss nmos_rvt l=20n nfin=1
Noff_snk sink_gate fll_en_b vss vss nmos_rvt l=20n nfin=1
Nclamp_src src_top fll_en_b vss vss nmos_rvt l=40n nfin=1 $ 2 gates in series
Nclamp_snk sink_bot fll_en vdd vdd pmos_rvt l=40n nfin=1 $ 2 gates in series

* UP GATING
Nna1 up_on_n up nand_mid vss nmos_rvt l=20n nfin=1
Nna2 nand_mid fll_en vss vss nmos_rvt l=20n nfin=1
Nna3 up_on_n up vdd vdd pmos_rvt l=20n nfin=1
Nna4 up_on_n fll_en vdd vdd pmos_rvt l=20n nfin=1

Cw_src_gate src_gate vss {0.15f*wire}
Cw_src_gate_on src_gate_on vss {0.15f*wire}
Cw_fll_en_b fll_en_b vss {0.15f*wire}
Cw_sink_gate sink_gate vss {0.15f*wire}
Cw_src_top src_top vss {0.15f*wire}
Cw_sink_mid sink_mid vss {0.15f*wire}
Cw_sink_bot sink_bot vss {0.15f*wire}
Cw_up_on_n up_on_n vss {0.15f*wire}
Cw_nand_mid nand_mid vss {0.15f*wire}
.ends fll_pump
