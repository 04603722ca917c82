.subckt null_comparator vdd vss clk inp inn q

* STRONGARM
Ntail_sa tail clk vss vss nmos_lvt l=20n nfin=4
Nin_p fn inp tail vss nmos_slvt l=20n nfin=4  $ 7 mV sigma offset, below the 12 mV of a 2 ps null
Nin_n fp inn tail vss nmos_slvt l=20n nfin=4
Nlat_np outn outp fn vss nmos_slvt l=20n nfin=2
Nlat_nn outp outn fp vss nmos_slvt l=20n nfin=2
Nlat_pp outn outp vdd vdd pmos_slvt l=20n nfin=2
Nlat_pn outp outn vdd vdd pmos_slvt l=20n nfin=2
Npre_on outn clk vdd vdd pmos_lvt l=20n nfin=1
Npre_op outp clk vdd vdd pmos_lvt l=20n nfin=1
Npre_fn fn clk vdd vdd pmos_lvt l=20n nfin=1
Npre_fp fp clk vdd vdd pmos_lvt l=20n nfin=1

* OUTPUT BUFFERS
* Inverters give both StrongARM outputs the same load whatever the latch holds. Driving the latch
* gates directly loads the two sides unequally and adds a few mV of hysteresis.
Nbuf_nn set outn vss vss nmos_lvt l=20n nfin=1
Nbuf_np set outn vdd vdd pmos_lvt l=20n nfin=1
Nbuf_pn reset outp vss vss nmos_lvt l=20n nfin=1
Nbuf_pp reset outp vdd vdd pmos_lvt l=20n nfin=1

* SR LATCH
* Both StrongARM outputs sit high during reset, so set and reset are low and the NOR latch holds.
Nsr_a1 q reset vss vss nmos_lvt l=20n nfin=1
Nsr_a2 q q_b vss vss nmos_lvt l=20n nfin=1
Nsr_ap1 sa1 reset vdd vdd pmos_lvt l=20n nfin=2
Nsr_ap2 q q_b sa1 vdd pmos_lvt l=20n nfin=2
Nsr_b1 q_b set vss vss nmos_lvt l=20n nfin=1
Nsr_b2 q_b q vss vss nmos_lvt l=20n nfin=1
Nsr_bp1 sb1 set vdd vdd pmos_lvt l=20n nfin=2
Nsr_bp2 q_b q sb1 vdd pmos_lvt l=20n nfin=2

* WIRE LOADS
Cw_tail tail vss {0.15f*wire}
Cw_fn fn vss {0.15f*wire}
Cw_fp fp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_sa1 sa1 vss {0.15f*wire}
Cw_sb1 sb1 vss {0.15f*wire}
Cw_q_b q_b vss {0.15f*wire}
Cw_set set vss {0.15f*wire}
Cw_reset reset vss {0.15f*wire}
.ends
