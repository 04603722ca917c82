ring_vco single run at one band and vctrl
.include "$ROOT/analog/ring_vco.sp"
.options method=trap rshunt=1e9
.nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35
.param band=9 vctrl_level=0.2916

* SUPPLIES
vdd vdd 0 {vdd}
vring vdd vdd_ring 0

* BIAS
xbias vdd 0 ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bias
Npump ib_pump ib_pump 0 0 nmos_slvt l=20n nfin=2
Nfll ib_fll ib_fll 0 0 nmos_slvt l=20n nfin=2

* CODES AND ENABLE
vlvl4 lvl4 0 {vdd*(1-floor(band/16))}
vlvl3 lvl3 0 {vdd*(1-(floor(band/8)-2*floor(band/16)))}
vlvl2 lvl2 0 {vdd*(1-(floor(band/4)-2*floor(band/8)))}
vlvl1 lvl1 0 {vdd*(1-(floor(band/2)-2*floor(band/4)))}
vlvl0 lvl0 0 {vdd*(1-(band-2*floor(band/2)))}
xdrv4 0 vdd lvl4 band4 INVx1_ASAP7_75t_R
xdrv3 0 vdd lvl3 band3 INVx1_ASAP7_75t_R
xdrv2 0 vdd lvl2 band2 INVx1_ASAP7_75t_R
xdrv1 0 vdd lvl1 band1 INVx1_ASAP7_75t_R
xdrv0 0 vdd lvl0 band0 INVx1_ASAP7_75t_R
* ring_en is high at the operating point, which then converges, and the pulse sets the start state.
vlvl_en lvl_en 0 pwl(0 0 20p 0 40p {vdd} 280p {vdd} 300p 0)
xdrv_en 0 vdd lvl_en ring_en INVx1_ASAP7_75t_R
vctrl vctrl 0 {vctrl_level}

* REFERENCE
vref_src ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xref 0 vdd ref_src ref INVx2_ASAP7_75t_R

* RING
xvco vdd_ring 0 band4 band3 band2 band1 band0 vctrl ring_en ib_ring ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_vco

* SAMPLERS
xsamp0 vdd 0 ref ph0p ph0n ib_samp0 hold0p hold0n sampler
xsamp1 vdd 0 ref ph1p ph1n ib_samp1 hold1p hold1n sampler
xsamp2 vdd 0 ref ph2p ph2n ib_samp2 hold2p hold2n sampler
xsamp3 vdd 0 ref ph3p ph3n ib_samp3 hold3p hold3n sampler

* BUFFERS
* Stages 0 and 2 drive the clocks, stages 1 and 3 equal dummies, each buffer with its lane fanout.
.subckt clock_load vdd ck
Cline ck 0 {2f*wire}
xlane0 0 vdd ck lane0 INVx4_ASAP7_75t_R
xlane1 0 vdd ck lane1 INVx4_ASAP7_75t_R
xlane2 0 vdd ck lane2 INVx4_ASAP7_75t_R
xlane3 0 vdd ck lane3 INVx4_ASAP7_75t_R
xdiv 0 vdd ck div_in INVx2_ASAP7_75t_R
.ends
xbuf0a vdd 0 ph0p ph0n ck0a vbn_buf d2c_buffer
xbuf0b vdd 0 ph0n ph0p ck0b vbn_buf d2c_buffer
xbuf1a vdd 0 ph1p ph1n ck1a vbn_buf d2c_buffer
xbuf1b vdd 0 ph1n ph1p ck1b vbn_buf d2c_buffer
xbuf2a vdd 0 ph2p ph2n ck2a vbn_buf d2c_buffer
xbuf2b vdd 0 ph2n ph2p ck2b vbn_buf d2c_buffer
xbuf3a vdd 0 ph3p ph3n ck3a vbn_buf d2c_buffer
xbuf3b vdd 0 ph3n ph3p ck3b vbn_buf d2c_buffer
xload0a vdd ck0a clock_load
xload0b vdd ck0b clock_load
xload1a vdd ck1a clock_load
xload1b vdd ck1b clock_load
xload2a vdd ck2a clock_load
xload2b vdd ck2b clock_load
xload3a vdd ck3a clock_load
xload3b vdd ck3b clock_load

.control
set num_threads=1
tran 1p 3n 0 2p

* FREQUENCY
let d0 = v(ph0p) - v(ph0n)
let d1 = v(ph1p) - v(ph1n)
let d2 = v(ph2p) - v(ph2n)
let run_end = time[length(time) - 1]
meas tran t_first when d0=0 rise=1 td=1.5n
meas tran t_last when d0=0 rise=4 td=1.5n
let period = (t_last - t_first) / 3
let freq_ghz = 1e-9 / period
echo "freq_ghz = $&freq_ghz"

* PHASE SPACING
meas tran t_ph1 when d1=0 rise=1 td=$&t_first
meas tran t_ph2 when d2=0 rise=1 td=$&t_first
let ph01_deg = (t_ph1 - t_first) / period * 360
let ph02_deg = (t_ph2 - t_first) / period * 360
echo "ph01_deg = $&ph01_deg"
echo "ph02_deg = $&ph02_deg"

* AMPLITUDE AND COMMON MODE
meas tran d0_max max d0 from=$&t_first to=$&t_last
meas tran d0_min min d0 from=$&t_first to=$&t_last
let amp0_v = (d0_max - d0_min) / 2
let cm0_v = 0
meas tran cm0_v avg v(ph0p) from=$&t_first to=$&t_last
echo "amp0_v = $&amp0_v"
echo "cm0_v = $&cm0_v"

* POWER
meas tran iring avg i(vring) from=$&t_first to=$&t_last
meas tran vdd_avg avg v(vdd) from=$&t_first to=$&t_last
let ring_mw = iring * vdd_avg * 1e3
echo "ring_mw = $&ring_mw"
echo "run_end_ns = $&run_end"
.endc
.end
