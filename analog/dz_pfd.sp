.subckt dz_pfd vdd vss ref div rst up dn outside outside_wide

* REFERENCE DELAY
* Copy of the d2c_buffer plus divider clk to div delay (about 108 ps at tt), so both
* windows are centred where div sits when the ring is locked at the sampler.
Nr1n ref_1 ref vss vss nmos_rvt l=20n nfin=1
Nr1p ref_1 ref vdd vdd pmos_rvt l=20n nfin=1
Nr2n ref_2 ref_1 vss vss nmos_rvt l=20n nfin=1
Nr2p ref_2 ref_1 vdd vdd pmos_rvt l=20n nfin=1
Nr3n ref_3 ref_2 vss vss nmos_rvt l=20n nfin=1
Nr3p ref_3 ref_2 vdd vdd pmos_rvt l=20n nfin=1
Nr4n ref_4 ref_3 vss vss nmos_rvt l=20n nfin=1
Nr4p ref_4 ref_3 vdd vdd pmos_rvt l=20n nfin=1
Nr5n ref_5 ref_4 vss vss nmos_rvt l=20n nfin=1
Nr5p ref_5 ref_4 vdd vdd pmos_rvt l=20n nfin=1
Nr6n ref_6 ref_5 vss vss nmos_rvt l=20n nfin=1
Nr6p ref_6 ref_5 vdd vdd pmos_rvt l=20n nfin=1
Nr7n ref_7 ref_6 vss vss nmos_rvt l=20n nfin=1
Nr7p ref_7 ref_6 vdd vdd pmos_rvt l=20n nfin=1
Nr8n ref_d ref_7 vss vss nmos_rvt l=20n nfin=2
Nr8p ref_d ref_7 vdd vdd pmos_rvt l=20n nfin=2
Nc1 vss ref_1 vss vss nmos_rvt l=20n nfin=10   $ gate loads set the copy delay
Nc2 vss ref_2 vss vss nmos_rvt l=20n nfin=10
Nc3 vss ref_3 vss vss nmos_rvt l=20n nfin=10
Nc4 vss ref_4 vss vss nmos_rvt l=20n nfin=10
Nc5 vss ref_5 vss vss nmos_rvt l=20n nfin=10
Nc6 vss ref_6 vss vss nmos_rvt l=20n nfin=10
Nc7 vss ref_7 vss vss nmos_rvt l=20n nfin=10

* PHASE DETECTOR
* Hand-written static flip-flops, because the kit cell's extracted RC cost more than a third of the
* loop deck's run time. The master is high once the clock has been low since the last reset, so a
* reset released while the clock is still high does not set the output again.
* ref flip-flop, set by the ref_d edge and cleared by the reset
Nrefm1 ref_mu reset_2 vdd vdd pmos_rvt l=20n nfin=1
Nrefm2 ref_m ref_d ref_mu vdd pmos_rvt l=20n nfin=1
Nrefm3 ref_m ref_mb ref_mu vdd pmos_rvt l=20n nfin=1
Nrefm4 ref_m reset_2 vss vss nmos_rvt l=20n nfin=1
Nrefm5 ref_m ref_d ref_md vss nmos_rvt l=20n nfin=1
Nrefm6 ref_md ref_mb vss vss nmos_rvt l=20n nfin=1
Nrefm7n ref_mb ref_m vss vss nmos_rvt l=20n nfin=1
Nrefm7p ref_mb ref_m vdd vdd pmos_rvt l=20n nfin=1
Nrefs1 ref_qn core_rst_n ref_sa vss nmos_rvt l=20n nfin=2
Nrefs2 ref_sa ref_d ref_sb vss nmos_rvt l=20n nfin=2
Nrefs3 ref_sb ref_m vss vss nmos_rvt l=20n nfin=2
Nrefs4 ref_sa ref_q vss vss nmos_rvt l=20n nfin=1
Nrefs5 ref_qn core_rst_n vdd vdd pmos_rvt l=20n nfin=2
Nrefs6 ref_sc ref_d vdd vdd pmos_rvt l=20n nfin=1
Nrefs7 ref_sc ref_m vdd vdd pmos_rvt l=20n nfin=1
Nrefs8 ref_qn ref_q ref_sc vdd pmos_rvt l=20n nfin=1
Nrefs9n ref_q ref_qn vss vss nmos_rvt l=20n nfin=1
Nrefs9p ref_q ref_qn vdd vdd pmos_rvt l=20n nfin=1

* div flip-flop, set by the div edge and cleared by the reset
Ndivm1 div_mu reset_2 vdd vdd pmos_rvt l=20n nfin=1
Ndivm2 div_m div div_mu vdd pmos_rvt l=20n nfin=1
Ndivm3 div_m div_mb div_mu vdd pmos_rvt l=20n nfin=1
Ndivm4 div_m reset_2 vss vss nmos_rvt l=20n nfin=1
Ndivm5 div_m div div_md vss nmos_rvt l=20n nfin=1
Ndivm6 div_md div_mb vss vss nmos_rvt l=20n nfin=1
Ndivm7n div_mb div_m vss vss nmos_rvt l=20n nfin=1
Ndivm7p div_mb div_m vdd vdd pmos_rvt l=20n nfin=1
Ndivs1 div_qn core_rst_n div_sa vss nmos_rvt l=20n nfin=2
Ndivs2 div_sa div div_sb vss nmos_rvt l=20n nfin=2
Ndivs3 div_sb div_m vss vss nmos_rvt l=20n nfin=2
Ndivs4 div_sa div_q vss vss nmos_rvt l=20n nfin=1
Ndivs5 div_qn core_rst_n vdd vdd pmos_rvt l=20n nfin=2
Ndivs6 div_sc div vdd vdd pmos_rvt l=20n nfin=1
Ndivs7 div_sc div_m vdd vdd pmos_rvt l=20n nfin=1
Ndivs8 div_qn div_q div_sc vdd pmos_rvt l=20n nfin=1
Ndivs9n div_q div_qn vss vss nmos_rvt l=20n nfin=1
Ndivs9p div_q div_qn vdd vdd pmos_rvt l=20n nfin=1

Nupn up_raw ref_qn vss vss nmos_lvt l=20n nfin=2
Nupp up_raw ref_qn vdd vdd pmos_lvt l=20n nfin=2
Ndnn dn_raw div_qn vss vss nmos_lvt l=20n nfin=2
Ndnp dn_raw div_qn vdd vdd pmos_lvt l=20n nfin=2

* RESET PATH
* compare_n falls when both flip-flops are set or rst is high. Three inverters after
* compare hold the reset off until both outputs have settled.
Nan1 compare_n up_raw and_mid vss nmos_lvt l=20n nfin=2
Nan2 and_mid dn_raw vss vss nmos_lvt l=20n nfin=2
Nan3 compare_n rst vss vss nmos_lvt l=20n nfin=2
Nap1 and_top up_raw vdd vdd pmos_lvt l=20n nfin=2
Nap2 and_top dn_raw vdd vdd pmos_lvt l=20n nfin=2
Nap3 compare_n rst and_top vdd pmos_lvt l=20n nfin=2
Nk1n compare compare_n vss vss nmos_lvt l=20n nfin=2
Nk1p compare compare_n vdd vdd pmos_lvt l=20n nfin=2
Nk2n reset_1 compare vss vss nmos_rvt l=20n nfin=1
Nk2p reset_1 compare vdd vdd pmos_rvt l=20n nfin=1
Nk3n reset_2 reset_1 vss vss nmos_rvt l=20n nfin=1
Nk3p reset_2 reset_1 vdd vdd pmos_rvt l=20n nfin=1
Nk4n core_rst_n reset_2 vss vss nmos_lvt l=20n nfin=2
Nk4p core_rst_n reset_2 vdd vdd pmos_lvt l=20n nfin=2
Nrsn rst_n rst vss vss nmos_rvt l=20n nfin=1
Nrsp rst_n rst vdd vdd pmos_rvt l=20n nfin=1

* DEAD ZONE
* up_late and dn_late trail up_raw and dn_raw by the dead zone plus the reset time.
* The delays keep MOS gate loads, which track the inverters over the corners. Ideal capacitors
* with c_spread moved the dead zone the other way at ss and ff (doc/notes/pfd-delay-capacitors.md).
Nul1n up_hold up_raw vss vss nmos_rvt l=20n nfin=2
Nul1p up_hold up_raw vdd vdd pmos_rvt l=20n nfin=2
Rul up_hold up_slow {133k*r_spread}
Nulc vss up_slow vss vss nmos_rvt l=20n nfin=14
Nul2n up_late up_slow vss vss nmos_rvt l=20n nfin=1
Nul2p up_late up_slow vdd vdd pmos_rvt l=20n nfin=1
Ndl1n dn_hold dn_raw vss vss nmos_rvt l=20n nfin=2
Ndl1p dn_hold dn_raw vdd vdd pmos_rvt l=20n nfin=2
Rdl dn_hold dn_slow {133k*r_spread}
Ndlc vss dn_slow vss vss nmos_rvt l=20n nfin=14
Ndl2n dn_late dn_slow vss vss nmos_rvt l=20n nfin=1
Ndl2p dn_late dn_slow vdd vdd pmos_rvt l=20n nfin=1

* PUMP OUTPUTS
Nug1 up_gate_n up_raw up_gate_m vss nmos_lvt l=20n nfin=2
Nug2 up_gate_m up_late vss vss nmos_lvt l=20n nfin=2
Nug3 up_gate_n up_raw vdd vdd pmos_lvt l=20n nfin=2
Nug4 up_gate_n up_late vdd vdd pmos_lvt l=20n nfin=2
Nuon up up_gate_n vss vss nmos_lvt l=20n nfin=2
Nuop up up_gate_n vdd vdd pmos_lvt l=20n nfin=2
Ndg1 dn_gate_n dn_raw dn_gate_m vss nmos_lvt l=20n nfin=2
Ndg2 dn_gate_m dn_late vss vss nmos_lvt l=20n nfin=2
Ndg3 dn_gate_n dn_raw vdd vdd pmos_lvt l=20n nfin=2
Ndg4 dn_gate_n dn_late vdd vdd pmos_lvt l=20n nfin=2
Ndon dn dn_gate_n vss vss nmos_lvt l=20n nfin=2
Ndop dn dn_gate_n vdd vdd pmos_lvt l=20n nfin=2

* WINDOW FLAGS
* Both flags are sampled about 70 ps after compare rises (the later of the two edges), which
* covers the reset time, so outside trips just beyond the dead zone.
* compare is only a reset time wide, so its delay is an inverter chain, which passes a
* short pulse where an RC delay would swallow it. The delayed copies fall an RC delay
* after the reset, so they are still valid when the flags are sampled.
* The flip-flops store the inverse of the NOR, so their output is the flag and rst clears it.
* Their master is dynamic for the width of flag_clk only. The slave holds the flag statically
* for the whole reference cycle.
Nin2 near_top up_late vdd vdd pmos_rvt l=20n nfin=1
Nin3 near dn_late near_top vdd pmos_rvt l=20n nfin=1
Nin4 near up_late vss vss nmos_rvt l=20n nfin=1
Nin5 near dn_late vss vss nmos_rvt l=20n nfin=1
Nfd1n flag_1 compare vss vss nmos_rvt l=20n nfin=1
Nfd1p flag_1 compare vdd vdd pmos_rvt l=20n nfin=1
Nfd2n flag_2 flag_1 vss vss nmos_rvt l=20n nfin=1
Nfd2p flag_2 flag_1 vdd vdd pmos_rvt l=20n nfin=1
Nfd3n flag_3 flag_2 vss vss nmos_rvt l=20n nfin=1
Nfd3p flag_3 flag_2 vdd vdd pmos_rvt l=20n nfin=1
Nfd4n flag_4 flag_3 vss vss nmos_rvt l=20n nfin=1
Nfd4p flag_4 flag_3 vdd vdd pmos_rvt l=20n nfin=1
Nfd5n flag_5 flag_4 vss vss nmos_rvt l=20n nfin=1
Nfd5p flag_5 flag_4 vdd vdd pmos_rvt l=20n nfin=1
Nfd6n flag_clk flag_5 vss vss nmos_rvt l=20n nfin=2
Nfd6p flag_clk flag_5 vdd vdd pmos_rvt l=20n nfin=2
Nfc1 vss flag_1 vss vss nmos_rvt l=20n nfin=3
Nfc2 vss flag_2 vss vss nmos_rvt l=20n nfin=3
Nfc3 vss flag_3 vss vss nmos_rvt l=20n nfin=3
Nfc4 vss flag_4 vss vss nmos_rvt l=20n nfin=3
Nfc5 vss flag_5 vss vss nmos_rvt l=20n nfin=3
Nfcn flag_clk_n flag_clk vss vss nmos_rvt l=20n nfin=1
Nfcp flag_clk_n flag_clk vdd vdd pmos_rvt l=20n nfin=1
* outside flip-flop, stores the inverse of near and is cleared by rst
Noutm1 out_ma rst vdd vdd pmos_rvt l=20n nfin=1
Noutm2 out_mb2 near out_ma vdd pmos_rvt l=20n nfin=1
Noutm3 out_mb flag_clk out_mb2 vdd pmos_rvt l=20n nfin=1
Noutm4 out_mb flag_clk_n out_mc vss nmos_rvt l=20n nfin=1
Noutm5 out_mc near vss vss nmos_rvt l=20n nfin=1
Noutm6 out_mb rst vss vss nmos_rvt l=20n nfin=1
Nouts1 out_sa out_mb vdd vdd pmos_rvt l=20n nfin=1
Nouts2 out_q flag_clk_n out_sa vdd pmos_rvt l=20n nfin=1
Nouts3 out_q flag_clk out_sb vss nmos_rvt l=20n nfin=1
Nouts4 out_sb out_mb out_rail vss nmos_rvt l=20n nfin=1
Nouts5 out_sc outside vdd vdd pmos_rvt l=20n nfin=1
Nouts6 out_q flag_clk out_sc vdd pmos_rvt l=20n nfin=1
Nouts7 out_q flag_clk_n out_sd vss nmos_rvt l=20n nfin=1
Nouts8 out_sd outside out_rail vss nmos_rvt l=20n nfin=1
Nouts9 out_rail rst_n vss vss nmos_rvt l=20n nfin=1
Nouts10 out_q rst_n vdd vdd pmos_rvt l=20n nfin=1
Nouton outside out_q vss vss nmos_rvt l=20n nfin=1
Noutop outside out_q vdd vdd pmos_rvt l=20n nfin=1

Nuw1n up_far_hold up_late vss vss nmos_rvt l=20n nfin=1
Nuw1p up_far_hold up_late vdd vdd pmos_rvt l=20n nfin=1
Ruw up_far_hold up_far_slow {255k*r_spread}
Nuwc vss up_far_slow vss vss nmos_rvt l=20n nfin=30
Nuw2n up_far up_far_slow vss vss nmos_rvt l=20n nfin=1
Nuw2p up_far up_far_slow vdd vdd pmos_rvt l=20n nfin=1
Ndw1n dn_far_hold dn_late vss vss nmos_rvt l=20n nfin=1
Ndw1p dn_far_hold dn_late vdd vdd pmos_rvt l=20n nfin=1
Rdw dn_far_hold dn_far_slow {255k*r_spread}
Ndwc vss dn_far_slow vss vss nmos_rvt l=20n nfin=30
Ndw2n dn_far dn_far_slow vss vss nmos_rvt l=20n nfin=1
Ndw2p dn_far dn_far_slow vdd vdd pmos_rvt l=20n nfin=1
Nwn1 wide_top up_far vdd vdd pmos_rvt l=20n nfin=1
Nwn2 near_wide dn_far wide_top vdd pmos_rvt l=20n nfin=1
Nwn3 near_wide up_far vss vss nmos_rvt l=20n nfin=1
Nwn4 near_wide dn_far vss vss nmos_rvt l=20n nfin=1
* outside_wide flip-flop, stores the inverse of near_wide and is cleared by rst
Nwidem1 wide_ma rst vdd vdd pmos_rvt l=20n nfin=1
Nwidem2 wide_mb2 near_wide wide_ma vdd pmos_rvt l=20n nfin=1
Nwidem3 wide_mb flag_clk wide_mb2 vdd pmos_rvt l=20n nfin=1
Nwidem4 wide_mb flag_clk_n wide_mc vss nmos_rvt l=20n nfin=1
Nwidem5 wide_mc near_wide vss vss nmos_rvt l=20n nfin=1
Nwidem6 wide_mb rst vss vss nmos_rvt l=20n nfin=1
Nwides1 wide_sa wide_mb vdd vdd pmos_rvt l=20n nfin=1
Nwides2 wide_q flag_clk_n wide_sa vdd pmos_rvt l=20n nfin=1
Nwides3 wide_q flag_clk wide_sb vss nmos_rvt l=20n nfin=1
Nwides4 wide_sb wide_mb wide_rail vss nmos_rvt l=20n nfin=1
Nwides5 wide_sc outside_wide vdd vdd pmos_rvt l=20n nfin=1
Nwides6 wide_q flag_clk wide_sc vdd pmos_rvt l=20n nfin=1
Nwides7 wide_q flag_clk_n wide_sd vss nmos_rvt l=20n nfin=1
Nwides8 wide_sd outside_wide wide_rail vss nmos_rvt l=20n nfin=1
Nwides9 wide_rail rst_n vss vss nmos_rvt l=20n nfin=1
Nwides10 wide_q rst_n vdd vdd pmos_rvt l=20n nfin=1
Nwideon outside_wide wide_q vss vss nmos_rvt l=20n nfin=1
Nwideop outside_wide wide_q vdd vdd pmos_rvt l=20n nfin=1

* WIRE LOAD
Cw_and_mid and_mid vss {0.15f*wire}
Cw_and_top and_top vss {0.15f*wire}
Cw_compare compare vss {0.15f*wire}
Cw_compare_n compare_n vss {0.15f*wire}
Cw_core_rst_n core_rst_n vss {0.15f*wire}
Cw_div_m div_m vss {0.15f*wire}
Cw_div_mb div_mb vss {0.15f*wire}
Cw_div_md div_md vss {0.15f*wire}
Cw_div_mu div_mu vss {0.15f*wire}
Cw_div_q div_q vss {0.15f*wire}
Cw_div_qn div_qn vss {0.15f*wire}
Cw_div_sa div_sa vss {0.15f*wire}
Cw_div_sb div_sb vss {0.15f*wire}
Cw_div_sc div_sc vss {0.15f*wire}
Cw_dn_far dn_far vss {0.15f*wire}
Cw_dn_far_hold dn_far_hold vss {0.15f*wire}
Cw_dn_far_slow dn_far_slow vss {0.15f*wire}
Cw_dn_gate_m dn_gate_m vss {0.15f*wire}
Cw_dn_gate_n dn_gate_n vss {0.15f*wire}
Cw_dn_hold dn_hold vss {0.15f*wire}
Cw_dn_late dn_late vss {0.15f*wire}
Cw_dn_raw dn_raw vss {0.15f*wire}
Cw_dn_slow dn_slow vss {0.15f*wire}
Cw_flag_1 flag_1 vss {0.15f*wire}
Cw_flag_2 flag_2 vss {0.15f*wire}
Cw_flag_3 flag_3 vss {0.15f*wire}
Cw_flag_4 flag_4 vss {0.15f*wire}
Cw_flag_5 flag_5 vss {0.15f*wire}
Cw_flag_clk flag_clk vss {0.15f*wire}
Cw_flag_clk_n flag_clk_n vss {0.15f*wire}
Cw_near near vss {0.15f*wire}
Cw_near_top near_top vss {0.15f*wire}
Cw_near_wide near_wide vss {0.15f*wire}
Cw_out_ma out_ma vss {0.15f*wire}
Cw_out_mb out_mb vss {0.15f*wire}
Cw_out_mb2 out_mb2 vss {0.15f*wire}
Cw_out_mc out_mc vss {0.15f*wire}
Cw_out_q out_q vss {0.15f*wire}
Cw_out_rail out_rail vss {0.15f*wire}
Cw_out_sa out_sa vss {0.15f*wire}
Cw_out_sb out_sb vss {0.15f*wire}
Cw_out_sc out_sc vss {0.15f*wire}
Cw_out_sd out_sd vss {0.15f*wire}
Cw_ref_1 ref_1 vss {0.15f*wire}
Cw_ref_2 ref_2 vss {0.15f*wire}
Cw_ref_3 ref_3 vss {0.15f*wire}
Cw_ref_4 ref_4 vss {0.15f*wire}
Cw_ref_5 ref_5 vss {0.15f*wire}
Cw_ref_6 ref_6 vss {0.15f*wire}
Cw_ref_7 ref_7 vss {0.15f*wire}
Cw_ref_d ref_d vss {0.15f*wire}
Cw_ref_m ref_m vss {0.15f*wire}
Cw_ref_mb ref_mb vss {0.15f*wire}
Cw_ref_md ref_md vss {0.15f*wire}
Cw_ref_mu ref_mu vss {0.15f*wire}
Cw_ref_q ref_q vss {0.15f*wire}
Cw_ref_qn ref_qn vss {0.15f*wire}
Cw_ref_sa ref_sa vss {0.15f*wire}
Cw_ref_sb ref_sb vss {0.15f*wire}
Cw_ref_sc ref_sc vss {0.15f*wire}
Cw_reset_1 reset_1 vss {0.15f*wire}
Cw_reset_2 reset_2 vss {0.15f*wire}
Cw_rst_n rst_n vss {0.15f*wire}
Cw_up_far up_far vss {0.15f*wire}
Cw_up_far_hold up_far_hold vss {0.15f*wire}
Cw_up_far_slow up_far_slow vss {0.15f*wire}
Cw_up_gate_m up_gate_m vss {0.15f*wire}
Cw_up_gate_n up_gate_n vss {0.15f*wire}
Cw_up_hold up_hold vss {0.15f*wire}
Cw_up_late up_late vss {0.15f*wire}
Cw_up_raw up_raw vss {0.15f*wire}
Cw_up_slow up_slow vss {0.15f*wire}
Cw_wide_ma wide_ma vss {0.15f*wire}
Cw_wide_mb wide_mb vss {0.15f*wire}
Cw_wide_mb2 wide_mb2 vss {0.15f*wire}
Cw_wide_mc wide_mc vss {0.15f*wire}
Cw_wide_q wide_q vss {0.15f*wire}
Cw_wide_rail wide_rail vss {0.15f*wire}
Cw_wide_sa wide_sa vss {0.15f*wire}
Cw_wide_sb wide_sb vss {0.15f*wire}
Cw_wide_sc wide_sc vss {0.15f*wire}
Cw_wide_sd wide_sd vss {0.15f*wire}
Cw_wide_top wide_top vss {0.15f*wire}
.ends dz_pfd
