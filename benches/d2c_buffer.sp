d2c_buffer: duty, delay and power of the clock buffers on the ring near 4 GHz
* Band and vctrl put the ring at 4.0 GHz at each corner, told apart by supply: tt 7 and 0.3803 V,
* ss 4 and 0.2929 V, ff 10 and 0.3516 V (ring bench presets).
.param band = {vdd < 0.68 ? 4 : (vdd > 0.72 ? 10 : 7)}
.param vtune = {vdd < 0.68 ? 0.2929 : (vdd > 0.72 ? 0.3516 : 0.3803)}
.param bit0 = {band - 2*floor(band/2)}
.param bit1 = {floor(band/2) - 2*floor(band/4)}
.param bit2 = {floor(band/4) - 2*floor(band/8)}
.param bit3 = {floor(band/8) - 2*floor(band/16)}
.param bit4 = {floor(band/16)}
.param shift = 0
.param standby = 0
.param release = 60p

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
* With standby = 0 a 40 ps dip in ring_en kicks the balanced ring. With standby = 1 the operating
* point holds the forced state, so every coupling starts charged as after a real standby.
vlvl_en lvl_en 0 pwl(0 {vdd*standby} 20p {vdd*standby} 40p {vdd} {release} {vdd} {release + 20p} 0)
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
* Its small signal gives the coupling's corner.
vshift_p ph0p in0p {shift} ac 1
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

* COUPLING CORNER
* At the balanced operating point the CK0 buffer's coupling is a high-pass from in0p to ap, whose
* 45 deg point gives its time constant.
ac dec 20 1meg 100g
let coupling = v(xbuf0.ap)/v(in0p)
let coupling_phase = 180/pi*cph(coupling)
let stage_gain = mag(v(xbuf0.bp)/v(xbuf0.ap))
let corner = 1e30
let gain_low = 1e30
meas ac corner when coupling_phase=45 fall=1
meas ac gain_low find stage_gain at=10meg

setplot const
let vsupply = op1.vop
let half = vsupply/2
let unset = 1e30
let runs = 0
if ac1.corner > 1e29
  echo "error: no corner in the coupling's phase"
  quit 1
end
if ac1.gain_low > 1e29
  echo "error: no first-stage gain"
  quit 1
end
let coupling_tau_ns = 1e9/(2*pi*ac1.corner)
let coupling_corner_mhz = 1e-6*ac1.corner
let first_stage_gain = ac1.gain_low

* printed figures
let frequency_ghz = 0
let duty_ck0 = 0
let duty_ck90 = 0
let duty_ck180 = 0
let duty_ck270 = 0
let duty_min = 0
let duty_max = 0
let spacing1 = 0
let spacing2 = 0
let spacing3 = 0
let spacing4 = 0
let delay_ps = 0
let buffer_uw = 0
let dummy_uw = 0
let amp_v = 0
let cm_v = 0
let start_duty_cycle0 = 0
let start_duty_min = 0
let start_duty_max = 0
let start_spacing_deg = 0
let first_edge_ns = 0
let wake_ref1 = 0
let wake_ref2 = 0
let wake_ref3 = 0
let wake_ref4 = 0
let settle_ns = 0
let wake_errors = vector(8)*0
let wake_duty_error2 = 0
let wake_spacing_error2 = 0
let wake_duty_error3 = 0
let wake_spacing_error3 = 0
let wake_duty_error4 = 0
let wake_spacing_error4 = 0
let duty_cm_low = 0
let duty_cm_high = 0

* RUNS
* Run 0 starts from the kick and is judged from 1 ns, as the mismatch bench judges it, and again
* from 4 ns, when the ring has settled. Run 1 wakes the ring from standby. At the slow corner runs 2
* and 3 move the CK0 buffer's input common mode 50 mV down and up.
* compose would read "0 -0.05" as a difference, so vectors are filled one entry at a time.
let shifts = vector(4)*0
let shifts[2] = -0.05
let shifts[3] = 0.05
let stops = vector(4)*0
let stops[0] = 5.5n
let stops[1] = 16.3n
let stops[2] = 2n
let stops[3] = 2n
let nruns = 4
if vsupply > 0.68
  let nruns = 2
end
let tstart = 1n
let tlate = 4n
let ncycles = 100

* per-cycle figures, filled by each run in turn
let cycle_start = vector(ncycles)*0
let cycle_period = vector(ncycles)*0
let cycle_ok = vector(ncycles)*0
let duty0 = vector(ncycles)*0
let duty90 = vector(ncycles)*0
let duty180 = vector(ncycles)*0
let duty270 = vector(ncycles)*0
let space1 = vector(ncycles)*0
let space2 = vector(ncycles)*0
let space3 = vector(ncycles)*0
let space4 = vector(ncycles)*0
let frequency_ref = vector(4)*0

let k = 0
while k < nruns
  let shiftcase = shifts[k]
  alterparam shift = $&shiftcase
  if k = 1
    alterparam standby = 1
    alterparam release = 100p
  else
    alterparam standby = 0
    alterparam release = 60p
  end
  reset
  let tstop = stops[k]
  * At a 2 ps step the edges alias with the time grid by more than the wake's tolerance at ff, so
  * the step is 1 ps as in the mismatch bench.
  tran 1p $&tstop 0 1p
  let run_end = time[length(time) - 1]
  if run_end < tstop*0.999
    echo "error: run $&k stopped at $&run_end"
    quit 1
  end
  let runs = runs + 1

  * release and first edge of the wake
  let tfrom = tstart
  if k = 1
    let trelease = unset
    meas tran trelease when v(ring_en)=half rise=1
    let first_edge = unset
    meas tran first_edge when v(ck0)=half cross=1 td=$&trelease
    if first_edge > 1e29
      echo "error: no edge of ck0 after the release"
      quit 1
    end
    let tfrom = trelease
  end

  * PER-CYCLE DUTY AND SPACING
  * Each cycle runs from a rising edge of CK0 to the next. A cycle with a missing edge keeps
  * cycle_ok at 0, which the wake counts as unsettled and every other run rejects.
  let cycle_ok = vector(ncycles)*0
  let tend = tstop - 0.15n
  let n = 0
  let tcycle = tfrom
  let more = 1
  while more > 0
    let r0a = unset
    let r0b = unset
    meas tran r0a when v(ck0)=half rise=1 td=$&tcycle
    meas tran r0b when v(ck0)=half rise=2 td=$&tcycle
    if r0b > tend
      let more = 0
    end
    if n >= ncycles
      let more = 0
    end
    if more > 0
      let f0 = unset
      let r90 = unset
      let f90 = unset
      let r180 = unset
      let f180 = unset
      let r270 = unset
      let f270 = unset
      meas tran f0 when v(ck0)=half fall=1 td=$&r0a
      meas tran r90 when v(ck90)=half rise=1 td=$&r0a
      meas tran f90 when v(ck90)=half fall=1 td=$&r90
      meas tran r180 when v(ck180)=half rise=1 td=$&r90
      meas tran f180 when v(ck180)=half fall=1 td=$&r180
      meas tran r270 when v(ck270)=half rise=1 td=$&r180
      meas tran f270 when v(ck270)=half fall=1 td=$&r270
      let period = r0b - r0a
      let cycle_start[n] = r0a
      let cycle_period[n] = period
      compose edges values $&f0 $&r90 $&f90 $&r180 $&f180 $&r270 $&f270
      if vecmax(edges) < 1e29
        let cycle_ok[n] = 1
        let duty0[n] = 100*(f0 - r0a)/period
        let duty90[n] = 100*(f90 - r90)/period
        let duty180[n] = 100*(f180 - r180)/period
        let duty270[n] = 100*(f270 - r270)/period
        let space1[n] = 360*(r90 - r0a)/period - 90
        let space2[n] = 360*(r180 - r90)/period - 90
        let space3[n] = 360*(r270 - r180)/period - 90
        let space4[n] = 360*(r0b - r270)/period - 90
      end
      let tcycle = (r0a + r0b)/2
      let n = n + 1
    end
  end
  if n < 2
    echo "error: run $&k has $&n whole cycles of ck0"
    quit 1
  end
  let cycles = n

  * NOMINAL AND COMMON-MODE FIGURES
  * The start figures are the means of the two cycles from 1 ns. The settled ones are the means of
  * every cycle that starts after 4 ns.
  if k <> 1
    if cycle_ok[0] + cycle_ok[1] < 2
      echo "error: run $&k lost an edge in the cycles from 1 ns"
      quit 1
    end
    let start_duty_ck0 = (duty0[0] + duty0[1])/2
  end
  if k = 0
    compose start_duties values $&start_duty_ck0 0 0 0
    let start_duties[1] = (duty90[0] + duty90[1])/2
    let start_duties[2] = (duty180[0] + duty180[1])/2
    let start_duties[3] = (duty270[0] + duty270[1])/2
    let start_spaces = vector(4)*0
    let start_spaces[0] = abs(space1[0] + space1[1])/2
    let start_spaces[1] = abs(space2[0] + space2[1])/2
    let start_spaces[2] = abs(space3[0] + space3[1])/2
    let start_spaces[3] = abs(space4[0] + space4[1])/2
    let start_duty_min = vecmin(start_duties)
    let start_duty_max = vecmax(start_duties)
    let start_spacing_deg = vecmax(start_spaces)
    let start_duty_cycle0 = start_duty_ck0

    let late = 0
    let tlate_first = unset
    let tlate_last = 0
    let sums = vector(9)*0
    let m = 0
    while m < cycles
      if cycle_start[m] > tlate
        if cycle_ok[m] < 1
          echo "error: a cycle after 4 ns lost an edge"
          quit 1
        end
        let sums[0] = sums[0] + cycle_period[m]
        let sums[1] = sums[1] + duty0[m]
        let sums[2] = sums[2] + duty90[m]
        let sums[3] = sums[3] + duty180[m]
        let sums[4] = sums[4] + duty270[m]
        let sums[5] = sums[5] + space1[m]
        let sums[6] = sums[6] + space2[m]
        let sums[7] = sums[7] + space3[m]
        let sums[8] = sums[8] + space4[m]
        let late = late + 1
        if tlate_first > 1e29
          let tlate_first = cycle_start[m]
        end
        let tlate_last = cycle_start[m] + cycle_period[m]
      end
      let m = m + 1
    end
    if late < 2
      echo "error: $&late cycles after 4 ns"
      quit 1
    end
    let settled = sums/late
    let frequency_ghz = 1e-9/settled[0]
    let duty_ck0 = settled[1]
    let duty_ck90 = settled[2]
    let duty_ck180 = settled[3]
    let duty_ck270 = settled[4]
    compose duties values $&duty_ck0 $&duty_ck90 $&duty_ck180 $&duty_ck270
    let duty_min = vecmin(duties)
    let duty_max = vecmax(duties)
    let spacing1 = settled[5]
    let spacing2 = settled[6]
    let spacing3 = settled[7]
    let spacing4 = settled[8]

    * delay from the ring's differential crossing to CK0
    let tlast = cycle_start[cycles - 1]
    let tlook = tlast - settled[0]
    let vdiff = v(ph0p) - v(ph0n)
    let tx = unset
    meas tran tx when vdiff=0 rise=1 td=$&tlook
    if tx > 1e29
      echo "error: no crossing of the ring before ck0"
      quit 1
    end
    let delay_ps = 1e12*(tlast - tx)

    * power of one buffer and of one dummy
    let pbuf = vsupply*i(vsup_buf)
    let pdmy = vsupply*i(vsup_dmy)
    let pbuf_avg = unset
    let pdmy_avg = unset
    meas tran pbuf_avg avg pbuf from=$&tlate_first to=$&tlate_last
    meas tran pdmy_avg avg pdmy from=$&tlate_first to=$&tlate_last

    * ring amplitude and common mode at the CK0 buffer's input
    let cm = (v(ph0p) + v(ph0n))/2
    let vmax = unset
    let vmin = unset
    let cm_avg = unset
    meas tran vmax max vdiff from=$&tlate_first to=$&tlate_last
    meas tran vmin min vdiff from=$&tlate_first to=$&tlate_last
    meas tran cm_avg avg cm from=$&tlate_first to=$&tlate_last
    compose levels values $&pbuf_avg $&pdmy_avg $&vmax $&vmin $&cm_avg
    if vecmax(levels) > 1e29
      echo "error: a power or level measurement failed"
      quit 1
    end
    let buffer_uw = 1e6*pbuf_avg
    let dummy_uw = 1e6*pdmy_avg
    let amp_v = (vmax - vmin)/2
    let cm_v = cm_avg
  end
  if k = 2
    let duty_cm_low = start_duty_ck0
  end
  if k = 3
    let duty_cm_high = start_duty_ck0
  end

  * WAKE FIGURES
  if k = 1
    * Ring frequency in each reference cycle after the release, from the 12 periods that follow its
    * first crossing, which fit at 3.5 GHz. The first crossing after the release leaves the forced state and is not a period.
    let vdiff = v(ph0p) - v(ph0n)
    let w = 0
    while w < 4
      let twindow = trelease + w*4n
      let za = unset
      let zb = unset
      meas tran za when vdiff=0 rise=2 td=$&twindow
      meas tran zb when vdiff=0 rise=14 td=$&twindow
      if zb > 1e29
        echo "error: the ring stopped in reference cycle $&w"
        quit 1
      end
      let frequency_ref[w] = 12e-9/(zb - za)
      let w = w + 1
    end

    * settled values from the last four cycles
    let settled = vector(8)*0
    let m = cycles - 4
    while m < cycles
      if cycle_ok[m] < 1
        echo "error: a cycle at the end of the wake lost an edge"
        quit 1
      end
      let settled[0] = settled[0] + duty0[m]/4
      let settled[1] = settled[1] + duty90[m]/4
      let settled[2] = settled[2] + duty180[m]/4
      let settled[3] = settled[3] + duty270[m]/4
      let settled[4] = settled[4] + space1[m]/4
      let settled[5] = settled[5] + space2[m]/4
      let settled[6] = settled[6] + space3[m]/4
      let settled[7] = settled[7] + space4[m]/4
      let m = m + 1
    end

    * settle_ns ends the last cycle that leaves 0.3% of duty or 0.3 deg of spacing
    let settle_end = cycle_start[0]
    let m = 0
    while m < cycles
      let errors = vector(8)*0
      let errors[0] = abs(duty0[m] - settled[0])/0.3
      let errors[1] = abs(duty90[m] - settled[1])/0.3
      let errors[2] = abs(duty180[m] - settled[2])/0.3
      let errors[3] = abs(duty270[m] - settled[3])/0.3
      let errors[4] = abs(space1[m] - settled[4])/0.3
      let errors[5] = abs(space2[m] - settled[5])/0.3
      let errors[6] = abs(space3[m] - settled[6])/0.3
      let errors[7] = abs(space4[m] - settled[7])/0.3
      if cycle_ok[m] < 1
        let settle_end = cycle_start[m] + cycle_period[m]
      end
      if vecmax(errors) > 1
        let settle_end = cycle_start[m] + cycle_period[m]
      end

      * worst errors in each reference cycle after the release, duty first and spacing second; the
      * first reference cycle holds the start itself and is not printed
      let w = floor((cycle_start[m] - trelease)/4n)
      if cycle_ok[m] > 0
        if w < 4
          let duty_error = 0.3*vecmax(errors[0,3])
          let spacing_error = 0.3*vecmax(errors[4,7])
          if duty_error > wake_errors[2*w]
            let wake_errors[2*w] = duty_error
          end
          if spacing_error > wake_errors[2*w + 1]
            let wake_errors[2*w + 1] = spacing_error
          end
        end
      end
      let m = m + 1
    end
    let settle_ns = 1e9*(settle_end - trelease)
    let first_edge_ns = 1e9*(first_edge - trelease)
    let wake_ref1 = frequency_ref[0]
    let wake_ref2 = frequency_ref[1]
    let wake_ref3 = frequency_ref[2]
    let wake_ref4 = frequency_ref[3]
    let wake_duty_error2 = wake_errors[2]
    let wake_spacing_error2 = wake_errors[3]
    let wake_duty_error3 = wake_errors[4]
    let wake_spacing_error3 = wake_errors[5]
    let wake_duty_error4 = wake_errors[6]
    let wake_spacing_error4 = wake_errors[7]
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
echo "spacing_0_90_deg = $&spacing1"
echo "spacing_90_180_deg = $&spacing2"
echo "spacing_180_270_deg = $&spacing3"
echo "spacing_270_0_deg = $&spacing4"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&buffer_uw"
echo "dummy_power_uw = $&dummy_uw"
echo "input_amplitude_v = $&amp_v"
echo "input_cm_v = $&cm_v"
echo "start_duty_ck0_pct = $&start_duty_cycle0"
echo "start_duty_min_pct = $&start_duty_min"
echo "start_duty_max_pct = $&start_duty_max"
echo "start_spacing_deg = $&start_spacing_deg"
echo "wake_first_edge_ns = $&first_edge_ns"
echo "wake_ref1_ghz = $&wake_ref1"
echo "wake_ref2_ghz = $&wake_ref2"
echo "wake_ref3_ghz = $&wake_ref3"
echo "wake_ref4_ghz = $&wake_ref4"
echo "settle_ns = $&settle_ns"
echo "wake_duty_err_ref2_pct = $&wake_duty_error2"
echo "wake_spacing_err_ref2_deg = $&wake_spacing_error2"
echo "wake_duty_err_ref3_pct = $&wake_duty_error3"
echo "wake_spacing_err_ref3_deg = $&wake_spacing_error3"
echo "wake_duty_err_ref4_pct = $&wake_duty_error4"
echo "wake_spacing_err_ref4_deg = $&wake_spacing_error4"
echo "coupling_corner_mhz = $&coupling_corner_mhz"
echo "coupling_tau_ns = $&coupling_tau_ns"
echo "first_stage_gain = $&first_stage_gain"
if nruns = 4
  echo "duty_cm_low_pct = $&duty_cm_low"
  echo "duty_cm_high_pct = $&duty_cm_high"
end
echo "runs = $&runs"
.endc
.end
