.subckt ring_vco vdd vss band4 band3 band2 band1 band0 vctrl ring_en ib ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n

* STAGES
* Stage 0 takes stage 3 crossed, which closes the ring. Each sub pair is driven inverted from the
* stage two ahead, so the three-stage loops speed the ring up instead of slowing it.
xstage0 vdd vss ph3n ph3p ph2n ph2p ph0p ph0n tail0_main tail0_sub ring_stage
xstage1 vdd vss ph0p ph0n ph3n ph3p ph1p ph1n tail1_main tail1_sub ring_stage
xstage2 vdd vss ph1p ph1n ph0p ph0n ph2p ph2n tail2_main tail2_sub ring_stage
xstage3 vdd vss ph2p ph2n ph1p ph1n ph3p ph3n tail3_main tail3_sub ring_stage

* INPUT MIRROR
* Every mirror from here to the tails is long, so it runs at a gm/ID near 11 /V at tt where
* 40 nm devices ran near 17, and the ring current's sigma stays within 4% (doc/notes/ring-matching.md).
Nib ib ib vss vss nmos_lvt l=1u nfin=1024 $ 218 to 422 uA from bias, 0.44 mV sigma, 48 gates in series

* BAND DAC
* The band current is 8 + code units of 20/1024 of the input current. Switches sit at the sources, sized with
* their mirror so every bit sees the same drop.
Noffset band_sum ib dac_off vss nmos_lvt l=1u nfin=160 $ 8 units keep band 0 below 3.5 GHz at ff and 125 C, 48 gates in series
Nsw_off dac_off vdd vss vss nmos_lvt l=20n nfin=32 $ always on, matches the bit switches
Nbit0 band_sum ib dac0 vss nmos_lvt l=1u nfin=20 $ 20 fins a unit, 4.3 to 8.2 uA, 48 gates in series
Nsw0 dac0 band0 vss vss nmos_lvt l=20n nfin=4
Nbit1 band_sum ib dac1 vss nmos_lvt l=1u nfin=40 $ 48 gates in series
Nsw1 dac1 band1 vss vss nmos_lvt l=20n nfin=8
Nbit2 band_sum ib dac2 vss nmos_lvt l=1u nfin=80 $ 48 gates in series
Nsw2 dac2 band2 vss vss nmos_lvt l=20n nfin=16
Nbit3 band_sum ib dac3 vss nmos_lvt l=1u nfin=160 $ 48 gates in series
Nsw3 dac3 band3 vss vss nmos_lvt l=20n nfin=32
Nbit4 band_sum ib dac4 vss nmos_lvt l=1u nfin=320 $ 48 gates in series
Nsw4 dac4 band4 vss vss nmos_lvt l=20n nfin=64

* BAND CURRENT TO THE TAILS
Nband_p band_sum band_sum vdd vdd pmos_lvt l=500n nfin=640 $ 80 to 390 uA, 0.25 uA per fin at band 8 keeps the fine sources' headroom, 24 gates in series
Ncopy_p tail_bias band_sum vdd vdd pmos_lvt l=500n nfin=2560 $ 4:1, so the tail gate line recovers from the start kick in 0.8 ns, 24 gates in series
Cband_sum band_sum vdd {4p*c_spread} $ bias-noise filter that the faster tail gate gave up
Ntail_bias tail_bias tail_bias vss vss nmos_lvt l=500n nfin=640 $ 1.0 uA per fin at band 8, 0.56 mV sigma, 24 gates in series
Ntail0_main tail0_main tail_bias vss vss nmos_lvt l=500n nfin=1560 $ 2.44 of the diode, 9.75 band: 0.78 to 3.8 mA, 24 gates in series
Ntail1_main tail1_main tail_bias vss vss nmos_lvt l=500n nfin=1560 $ 24 gates in series
Ntail2_main tail2_main tail_bias vss vss nmos_lvt l=500n nfin=1560 $ 24 gates in series
Ntail3_main tail3_main tail_bias vss vss nmos_lvt l=500n nfin=1560 $ 24 gates in series
Ntail0_sub tail0_sub tail_bias vss vss nmos_lvt l=500n nfin=510 $ 0.33 of the main tail at the bottom of the window, 24 gates in series
Ntail1_sub tail1_sub tail_bias vss vss nmos_lvt l=500n nfin=510 $ 24 gates in series
Ntail2_sub tail2_sub tail_bias vss vss nmos_lvt l=500n nfin=510 $ 24 gates in series
Ntail3_sub tail3_sub tail_bias vss vss nmos_lvt l=500n nfin=510 $ 24 gates in series

* FINE STEERING
* Four weak-inversion pairs compare vctrl with taps spread evenly from 0.32 to 0.68 of vdd, so the
* sum of their steps rises at a nearly even rate over the window (doc/notes/ring-tuning-gain.md).
* In weak inversion the steered share does not depend on the band.
Rtap_top vdd ref4 {112k*r_spread}
Rtap_43 ref4 ref3 {42k*r_spread}
Rtap_32 ref3 ref2 {42k*r_spread}
Rtap_21 ref2 ref1 {42k*r_spread}
Rtap_bot ref1 vss {112k*r_spread}
Nfine_src1 fine_cs1 band_sum vdd vdd pmos_lvt l=500n nfin=120 $ 3/16 of the band current each, 24 gates in series
Nfine_src2 fine_cs2 band_sum vdd vdd pmos_lvt l=500n nfin=120 $ 24 gates in series
Nfine_src3 fine_cs3 band_sum vdd vdd pmos_lvt l=500n nfin=120 $ 24 gates in series
Nfine_src4 fine_cs4 band_sum vdd vdd pmos_lvt l=500n nfin=160 $ a third larger: above ref4 this source is short of headroom, 24 gates in series
Nctrl1 vss vctrl fine_cs1 vdd pmos_slvt l=40n nfin=128 $ 128 fins keep the pair in weak inversion at the top band, 2 gates in series
Nref1 fine_sum ref1 fine_cs1 vdd pmos_slvt l=40n nfin=128 $ 2 gates in series
Nctrl2 vss vctrl fine_cs2 vdd pmos_slvt l=40n nfin=128 $ 2 gates in series
Nref2 fine_sum ref2 fine_cs2 vdd pmos_slvt l=40n nfin=128 $ 2 gates in series
Nctrl3 vss vctrl fine_cs3 vdd pmos_slvt l=40n nfin=128 $ 2 gates in series
Nref3 fine_sum ref3 fine_cs3 vdd pmos_slvt l=40n nfin=128 $ 2 gates in series
Nctrl4 vss vctrl fine_cs4 vdd pmos_slvt l=40n nfin=128 $ 2 gates in series
Nref4 fine_sum ref4 fine_cs4 vdd pmos_slvt l=40n nfin=128 $ 2 gates in series
Nfine_bias fine_sum fine_sum vss vss nmos_lvt l=200n nfin=384 $ at most 0.34 uA per fin at band 8, so fine_sum leaves the reference devices their drop (doc/notes/ring-fine-headroom.md), 10 gates in series
Nfine0 tail0_sub fine_sum vss vss nmos_lvt l=200n nfin=720 $ up to 1.5 band on each sub tail, 10 to 15% of frequency over the window, 10 gates in series
Nfine1 tail1_sub fine_sum vss vss nmos_lvt l=200n nfin=720 $ 10 gates in series
Nfine2 tail2_sub fine_sum vss vss nmos_lvt l=200n nfin=720 $ 10 gates in series
Nfine3 tail3_sub fine_sum vss vss nmos_lvt l=200n nfin=720 $ 10 gates in series

* START STATE
* While ring_en is low ph1n is held at vdd against stage 1, so the ring restarts from the same
* phase every time. Off copies on the other seven outputs keep the loading symmetric. The start
* buffer below releases Nstart sooner than ring_en's own slow edge did, and holding ph1n rather than
* ph2n takes an eighth of a period back, so the first pumped sample still lands near the lock point
* (doc/notes/relock-start-buffer.md).
Nstart ph1n start vdd vdd pmos_slvt l=20n nfin=240 $ holds ph1n near vdd against 6 mA at the top band
Ndummy0p ph0p vdd vdd vdd pmos_slvt l=20n nfin=240
Ndummy0n ph0n vdd vdd vdd pmos_slvt l=20n nfin=240
Ndummy1p ph1p vdd vdd vdd pmos_slvt l=20n nfin=240
Ndummy2p ph2p vdd vdd vdd pmos_slvt l=20n nfin=240
Ndummy2n ph2n vdd vdd vdd pmos_slvt l=20n nfin=240
Ndummy3p ph3p vdd vdd vdd pmos_slvt l=20n nfin=240
Ndummy3n ph3n vdd vdd vdd pmos_slvt l=20n nfin=240

* START BUFFER
* The logic's pin driver cannot swing Nstart's 240 gates quickly: ring_en rose over 130 to 220 ps,
* and the ring left its forced state near the top of that edge, 38 ps later at 125 C than at -40 C
* at tt. Two inverters of our own give the gate an edge of 10 to 18 ps.
Nstart1_n start_b ring_en vss vss nmos_lvt l=20n nfin=3 $ weak on purpose: the enabling edge, whose delay sets the wake phase (doc/notes/relock-start-buffer.md)
Nstart1_p start_b ring_en vdd vdd pmos_lvt l=20n nfin=8 $ standby entry, not timed
Nstart2_n start start_b vss vss nmos_lvt l=20n nfin=40 $ also loads the enabling edge: 24 fins woke 4 ps later at ss and -40 C
Nstart2_p start start_b vdd vdd pmos_lvt l=20n nfin=48 $ a fifth of Nstart's gate
Cw_start_b start_b vss {0.15f*wire}
Cw_start start vss {0.15f*wire}

* PHASE LINES
Cph0p ph0p vss {2f*wire}
Cph0n ph0n vss {2f*wire}
Cph1p ph1p vss {2f*wire}
Cph1n ph1n vss {2f*wire}
Cph2p ph2p vss {2f*wire}
Cph2n ph2n vss {2f*wire}
Cph3p ph3p vss {2f*wire}
Cph3n ph3n vss {2f*wire}

* WIRE LOADS
Cw_tail0_main tail0_main vss {0.15f*wire}
Cw_tail1_main tail1_main vss {0.15f*wire}
Cw_tail2_main tail2_main vss {0.15f*wire}
Cw_tail3_main tail3_main vss {0.15f*wire}
Cw_tail0_sub tail0_sub vss {0.15f*wire}
Cw_tail1_sub tail1_sub vss {0.15f*wire}
Cw_tail2_sub tail2_sub vss {0.15f*wire}
Cw_tail3_sub tail3_sub vss {0.15f*wire}
Cw_dac_off dac_off vss {0.15f*wire}
Cw_dac0 dac0 vss {0.15f*wire}
Cw_dac1 dac1 vss {0.15f*wire}
Cw_dac2 dac2 vss {0.15f*wire}
Cw_dac3 dac3 vss {0.15f*wire}
Cw_dac4 dac4 vss {0.15f*wire}
Cw_band_sum band_sum vss {0.15f*wire}
Cw_tail_bias tail_bias vss {0.15f*wire}
Cw_ref1 ref1 vss {0.15f*wire}
Cw_ref2 ref2 vss {0.15f*wire}
Cw_ref3 ref3 vss {0.15f*wire}
Cw_ref4 ref4 vss {0.15f*wire}
Cw_fine_cs1 fine_cs1 vss {0.15f*wire}
Cw_fine_cs2 fine_cs2 vss {0.15f*wire}
Cw_fine_cs3 fine_cs3 vss {0.15f*wire}
Cw_fine_cs4 fine_cs4 vss {0.15f*wire}
Cw_fine_sum fine_sum vss {0.15f*wire}

.ends ring_vco
