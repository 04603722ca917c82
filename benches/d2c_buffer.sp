d2c_buffer: duty, delay and power of the clock buffers on the ring near 4 GHz
* Band and vctrl put the ring near 4.0 GHz at each corner, told apart by supply: tt 8 and 0.3233 V,
* ss 3 and 0.2769 V, ff 10 and 0.3835 V (ring bench presets).
.param band = {vdd < 0.68 ? 3 : (vdd > 0.72 ? 10 : 8)}
.param vtune = {vdd < 0.68 ? 0.2769 : (vdd > 0.72 ? 0.3835 : 0.3233)}
.param bit0 = {band - 2*floor(band/2)}
.param bit1 = {floor(band/2) - 2*floor(band/4)}
.param bit2 = {floor(band/4) - 2*floor(band/8)}
.param bit3 = {floor(band/8) - 2*floor(band/16)}
.param bit4 = {floor(band/16)}
.param shift = 0

.include analog/ring_vco.sp

* SUPPLIES
* The buffer on CK0 and one dummy draw through sources of their own, for their power.
vdd vdd 0 {vdd}
vsup_buf vdd vdd_buf 0
vsup_dmy vdd vdd_dmy 0

* BIAS
xbias vdd 0 ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bias
Npump ib_pump ib_pump 0 0 nmos_slvt l=20n nfin=2
Nfll ib_fll ib_fll 0 0 nmos_slvt l=20n nfin=2

* CODES AND ENABLE
vlvl0 lvl0 0 {vdd*(1 - bit0)}
vlvl1 lvl1 0 {vdd*(1 - bit1)}
vlvl2 lvl2 0 {vdd*(1 - bit2)}
vlvl3 lvl3 0 {vdd*(1 - bit3)}
vlvl4 lvl4 0 {vdd*(1 - bit4)}
xdrv0 0 vdd lvl0 band0 INVx1_ASAP7_75t_R
xdrv1 0 vdd lvl1 band1 INVx1_ASAP7_75t_R
xdrv2 0 vdd lvl2 band2 INVx1_ASAP7_75t_R
xdrv3 0 vdd lvl3 band3 INVx1_ASAP7_75t_R
xdrv4 0 vdd lvl4 band4 INVx1_ASAP7_75t_R
* A 40 ps dip in ring_en kicks the balanced ring into oscillation.
vlvl_en lvl_en 0 pwl(0 0 20p 0 40p {vdd} 60p {vdd} 80p 0)
xdrv_en 0 vdd lvl_en ring_en INVx1_ASAP7_75t_R
vctrl vctrl 0 {vtune}

* REFERENCE
vref_src ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
rref ref_src ref_pad 200
xref 0 vdd ref_pad ref INVx2_ASAP7_75t_R

* RING AND SAMPLERS
xvco vdd 0 band4 band3 band2 band1 band0 vctrl ring_en ib_ring ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_vco
xsamp0 vdd 0 ref ph0p ph0n ib_samp0 hold0p hold0n sampler
xsamp1 vdd 0 ref ph1p ph1n ib_samp1 hold1p hold1n sampler
xsamp2 vdd 0 ref ph2p ph2n ib_samp2 hold2p hold2n sampler
xsamp3 vdd 0 ref ph3p ph3n ib_samp3 hold3p hold3n sampler

* COMMON-MODE SHIFT
* A series source moves the common mode that the CK0 buffer sees by shift, a stimulus on the real ring.
vshift_p ph0p in0p {shift}
vshift_n ph0n in0n {shift}

* BUFFERS
xbuf0 vdd_buf 0 in0p in0n ck0 vbn_buf d2c_buffer
xbuf180 vdd 0 ph0n ph0p ck180 vbn_buf d2c_buffer
xbuf90 vdd 0 ph2p ph2n ck90 vbn_buf d2c_buffer
xbuf270 vdd 0 ph2n ph2p ck270 vbn_buf d2c_buffer
xdmy1a vdd_dmy 0 ph1p ph1n d2c_dummy
xdmy1b vdd 0 ph1n ph1p d2c_dummy
xdmy3a vdd 0 ph3p ph3n d2c_dummy
xdmy3b vdd 0 ph3n ph3p d2c_dummy

* PHASE LINES AND FANOUT
* Every clock carries its line, four lane inputs and the divider's input or its copy.
cline0 ck0 0 {2f*wire}
cline90 ck90 0 {2f*wire}
cline180 ck180 0 {2f*wire}
cline270 ck270 0 {2f*wire}
xdiv0 0 vdd ck0 div0 INVx2_ASAP7_75t_R
xdiv90 0 vdd ck90 div90 INVx2_ASAP7_75t_R
xdiv180 0 vdd ck180 div180 INVx2_ASAP7_75t_R
xdiv270 0 vdd ck270 div270 INVx2_ASAP7_75t_R
xlane0a 0 vdd ck0 lane0a lane_load
xlane0b 0 vdd ck0 lane0b lane_load
xlane0c 0 vdd ck0 lane0c lane_load
xlane0d 0 vdd ck0 lane0d lane_load
xlane90a 0 vdd ck90 lane90a lane_load
xlane90b 0 vdd ck90 lane90b lane_load
xlane90c 0 vdd ck90 lane90c lane_load
xlane90d 0 vdd ck90 lane90d lane_load
xlane180a 0 vdd ck180 lane180a lane_load
xlane180b 0 vdd ck180 lane180b lane_load
xlane180c 0 vdd ck180 lane180c lane_load
xlane180d 0 vdd ck180 lane180d lane_load
xlane270a 0 vdd ck270 lane270a lane_load
xlane270b 0 vdd ck270 lane270b lane_load
xlane270c 0 vdd ck270 lane270c lane_load
xlane270d 0 vdd ck270 lane270d lane_load

* The shunt (1 Gohm on every node) lets the loaded ring's operating point converge, as in the ring bench.
.options method=trap rshunt=1e9
.nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35
.control
set num_threads=1

* Figures kept over the runs must sit in the const plot.
op
let vop = v(vdd)
setplot const
let vsupply = op1.vop
let half = vsupply/2
let runs = 0
let duty_min = 100
let duty_max = 0
let tstop = 6n
let tlate = 4n
let frequency_ghz = 0
let duty_ck0 = 0
let duty_ck90 = 0
let duty_ck180 = 0
let duty_ck270 = 0
let space1 = 0
let space2 = 0
let space3 = 0
let delay_ps = 0
let buffer_uw = 0
let dummy_uw = 0
let amp_v = 0
let cm_v = 0
let settle_ns = 0
let duty_cm_low = 0
let duty_cm_high = 0
let start_duty_min = 0
let start_duty_max = 0
let start_spacing_deg = 0

* RUNS
* Run 0 is judged from 1 ns as the mismatch bench judges it, run 1 from 4 ns. At the slow corner
* two more runs move the common mode 50 mV down and up.
* compose would read "0 -0.05" as a difference, so the shifts are set one by one.
let shifts = vector(4)*0
let shifts[2] = -0.05
let shifts[3] = 0.05
compose windows values 1n 4n 4n 4n
let nruns = 4
if vsupply > 0.68
  let nruns = 2
end
let k = 0
while k < nruns
  let shiftcase = shifts[k]
  alterparam shift = $&shiftcase
  reset
  tran 1p $&tstop 0 2p
  let run_end = time[length(time) - 1]
  if run_end < tstop*0.999
    echo "error: run $&k stopped at $&run_end"
    quit 1
  end
  let twindow = windows[k]

  * duty of CK0 over two cycles from the window's start
  meas tran r0a when v(ck0)=half rise=1 td=$&twindow
  meas tran r0b when v(ck0)=half rise=2 td=$&twindow
  meas tran f0 when v(ck0)=half fall=1 td=$&r0a
  let period = r0b - r0a
  let duty0 = 100*(f0 - r0a)/period
  let runs = runs + 1

  * the four clocks' duty and spacing
  if k < 2
    meas tran r90 when v(ck90)=half rise=1 td=$&r0a
    meas tran f90 when v(ck90)=half fall=1 td=$&r90
    meas tran r180 when v(ck180)=half rise=1 td=$&r0a
    meas tran f180 when v(ck180)=half fall=1 td=$&r180
    meas tran r270 when v(ck270)=half rise=1 td=$&r0a
    meas tran f270 when v(ck270)=half fall=1 td=$&r270
    let duty90 = 100*(f90 - r90)/period
    let duty180 = 100*(f180 - r180)/period
    let duty270 = 100*(f270 - r270)/period
    compose duties values $&duty0 $&duty90 $&duty180 $&duty270
    let spacing1 = 360*(r90 - r0a)/period - 90
    let spacing2 = 360*(r180 - r90)/period - 90
    let spacing3 = 360*(r270 - r180)/period - 90
  end
  if k = 0
    let start_duty_min = vecmin(duties)
    let start_duty_max = vecmax(duties)
    let start_spacing_deg = abs(spacing1)
    if abs(spacing2) > start_spacing_deg
      let start_spacing_deg = abs(spacing2)
    end
    if abs(spacing3) > start_spacing_deg
      let start_spacing_deg = abs(spacing3)
    end

    * first rising edge of CK0 from which every duty stays within 0.3% of the duty at 1 ns
    let settle_ns = 0
    let m = 1
    while m < 10
      let m1 = m + 1
      meas tran ra when v(ck0)=half rise=$&m td=0.3n
      meas tran rb when v(ck0)=half rise=$&m1 td=0.3n
      meas tran fa when v(ck0)=half fall=1 td=$&ra
      let dcycle = 100*(fa - ra)/(rb - ra)
      if abs(dcycle - duty0) > 0.3
        let settle_ns = 1e9*rb
      end
      let m = m + 1
    end
  end
  if k = 1
    let frequency_ghz = 1e-9/period
    let duty_ck0 = duty0
    let duty_ck90 = duty90
    let duty_ck180 = duty180
    let duty_ck270 = duty270
    let duty_min = vecmin(duties)
    let duty_max = vecmax(duties)
    let space1 = spacing1
    let space2 = spacing2
    let space3 = spacing3

    * delay from the ring's differential crossing to CK0
    let vdiff = v(ph0p) - v(ph0n)
    let tlook = r0a - period
    meas tran tx when vdiff=0 rise=1 td=$&tlook
    let delay_ps = 1e12*(r0a - tx)

    * power of one buffer and of one dummy
    let pbuf = vsupply*i(vsup_buf)
    let pdmy = vsupply*i(vsup_dmy)
    meas tran pbuf_avg avg pbuf from=$&tlate to=$&tstop
    meas tran pdmy_avg avg pdmy from=$&tlate to=$&tstop
    let buffer_uw = 1e6*pbuf_avg
    let dummy_uw = 1e6*pdmy_avg

    * ring amplitude and common mode at the CK0 buffer's input
    meas tran vmax max vdiff from=$&tlate to=$&tstop
    meas tran vmin min vdiff from=$&tlate to=$&tstop
    let amp_v = (vmax - vmin)/2
    let cm = (v(ph0p) + v(ph0n))/2
    meas tran cm_avg avg cm from=$&tlate to=$&tstop
    let cm_v = cm_avg
  end
  if k = 2
    let duty_cm_low = duty0
  end
  if k = 3
    let duty_cm_high = duty0
  end
  let k = k + 1
end

echo "frequency_ghz = $&frequency_ghz"
echo "duty_pct = $&duty_ck0"
echo "duty_ck90_pct = $&duty_ck90"
echo "duty_ck180_pct = $&duty_ck180"
echo "duty_ck270_pct = $&duty_ck270"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "spacing_0_90_deg = $&space1"
echo "spacing_90_180_deg = $&space2"
echo "spacing_180_270_deg = $&space3"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&buffer_uw"
echo "dummy_power_uw = $&dummy_uw"
echo "input_amplitude_v = $&amp_v"
echo "input_cm_v = $&cm_v"
echo "start_duty_min_pct = $&start_duty_min"
echo "start_duty_max_pct = $&start_duty_max"
echo "start_spacing_deg = $&start_spacing_deg"
echo "settle_ns = $&settle_ns"
if nruns = 4
  echo "duty_cm_low_pct = $&duty_cm_low"
  echo "duty_cm_high_pct = $&duty_cm_high"
end
echo "runs = $&runs"
.endc
.end
