.subckt fll_pump vdd vss up dn fll_en ib iout

* BIAS
Nbias ib ib vss vss nmos_rvt l=40n nfin=10                 $ 1 uA a fin from the 10 uA input
Nsrc_ref src_gate ib vss vss nmos_rvt l=40n nfin=3         $ 3 uA into the source mirror
Npref src_gate src_gate vdd vdd pmos_rvt l=40n nfin=3

* SOURCE
Npsrc src_top src_gate vdd vdd pmos_rvt l=40n nfin=3
Npsw iout up_on_n src_top vdd pmos_lvt l=20n nfin=2

* SINK
Nnsw1 iout dn sink_mid vss nmos_lvt l=20n nfin=2
Nnsw2 sink_mid fll_en sink_bot vss nmos_lvt l=20n nfin=2
Nnsnk sink_bot ib vss vss nmos_rvt l=40n nfin=3

* UP GATING
Nna1 up_on_n up nand_mid vss nmos_rvt l=20n nfin=1
Nna2 nand_mid fll_en vss vss nmos_rvt l=20n nfin=1
Nna3 up_on_n up vdd vdd pmos_rvt l=20n nfin=1
Nna4 up_on_n fll_en vdd vdd pmos_rvt l=20n nfin=1

Cw_src_gate src_gate vss {0.15f*wire}
Cw_src_top src_top vss {0.15f*wire}
Cw_sink_mid sink_mid vss {0.15f*wire}
Cw_sink_bot sink_bot vss {0.15f*wire}
Cw_up_on_n up_on_n vss {0.15f*wire}
Cw_nand_mid nand_mid vss {0.15f*wire}
.ends fll_pump
