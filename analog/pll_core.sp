.subckt pll_core vdd vss ref_in band4 band3 band2 band1 band0 divn4 divn3 divn2 divn1 divn0
+ pulse2 pulse1 pulse0 ring_en pump_en fll_en iso preset div_rst
+ ck0 ck90 ck180 ck270 vctrl div up dn outside outside_wide null_q

* REFERENCE BUFFER
xref1 vss vdd ref_in refb INVx2_ASAP7_75t_R
xref2 vss vdd refb ref INVx4_ASAP7_75t_R
Cw_refb refb vss {0.15f*wire}
Cw_ref ref vss {0.15f*wire}

* comparator clock, a few gate delays after the sampling edge so the held value has settled
xcmp1 vss vdd ref cmp1 INVx1_ASAP7_75t_R
xcmp2 vss vdd cmp1 cmp2 INVx1_ASAP7_75t_R
xcmp3 vss vdd cmp2 cmp3 INVx1_ASAP7_75t_R
xcmp4 vss vdd cmp3 cmp_clk INVx1_ASAP7_75t_R
Cw_cmp1 cmp1 vss {0.15f*wire}
Cw_cmp2 cmp2 vss {0.15f*wire}
Cw_cmp3 cmp3 vss {0.15f*wire}
Cw_cmpclk cmp_clk vss {0.15f*wire}

* BIAS
xbias vdd vss ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bias

* OSCILLATOR
xvco vdd vss band4 band3 band2 band1 band0 vctrl ring_en ib_ring ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_vco

* CLOCK BUFFERS
* stage 0 and 2 drive the four clocks, stages 1 and 3 carry dummies with the same input load
xbuf0 vdd vss ph0p ph0n ck0 vbn_buf d2c_buffer
xbuf180 vdd vss ph0n ph0p ck180 vbn_buf d2c_buffer
xbuf90 vdd vss ph2p ph2n ck90 vbn_buf d2c_buffer
xbuf270 vdd vss ph2n ph2p ck270 vbn_buf d2c_buffer
xdmy1a vdd vss ph1p ph1n d2c_dummy
xdmy1b vdd vss ph1n ph1p d2c_dummy
xdmy3a vdd vss ph3p ph3n d2c_dummy
xdmy3b vdd vss ph3n ph3p d2c_dummy

* phase lines
Cl_ck0 ck0 vss {2f*wire}
Cl_ck90 ck90 vss {2f*wire}
Cl_ck180 ck180 vss {2f*wire}
Cl_ck270 ck270 vss {2f*wire}

* divider input copies on the other clocks, so every buffer sees the divider's load
xdcp90 vss vdd ck90 dcp90 INVx2_ASAP7_75t_R
xdcp180 vss vdd ck180 dcp180 INVx2_ASAP7_75t_R
xdcp270 vss vdd ck270 dcp270 INVx2_ASAP7_75t_R

* SAMPLERS
* one on every stage for equal ring loading; stage 0 feeds the pump, stage 2 the null comparator
xsamp0 vdd vss ref ph0p ph0n ib_samp0 hold0p hold0n sampler
xsamp1 vdd vss ref ph1p ph1n ib_samp1 hold1p hold1n sampler
xsamp2 vdd vss ref ph2p ph2n ib_samp2 hold2p hold2n sampler
xsamp3 vdd vss ref ph3p ph3n ib_samp3 hold3p hold3n sampler
Cw_hold1p hold1p vss {0.15f*wire}
Cw_hold1n hold1n vss {0.15f*wire}
Cw_hold3p hold3p vss {0.15f*wire}
Cw_hold3n hold3n vss {0.15f*wire}

* stage 2 sits at its minimum when stage 0 crosses upward, so the comparator reads it inverted
xnull vdd vss cmp_clk hold2n hold2p null_q null_comparator

* PUMPS AND FILTER
* pump reads the stage-0 sample inverted: a late ring leaves a negative sample, which must raise vctrl
xgm vdd vss ref hold0n hold0p pulse2 pulse1 pulse0 pump_en ib_pump pump gm_pump
xdiv vdd vss ck0 divn4 divn3 divn2 divn1 divn0 div_rst div divider
xpfd vdd vss ref div div_rst up dn outside outside_wide dz_pfd
xfll vdd vss up dn fll_en ib_fll pump fll_pump
xfilt vdd vss pump vctrl iso preset vmid loop_filter
Cw_pump pump vss {0.15f*wire}
.ends
