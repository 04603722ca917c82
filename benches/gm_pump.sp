gm_pump bench: charge per mV for every width code, offset charge and output compliance
* At -40 C the operating point does not converge reliably without a shunt on every node. 10 Gohm
* moves a held value by about 20 uV in 1 ns, nearly all of it common mode.
.options method=trap rshunt=1e10

vdd vdd 0 {vdd}

* BIAS
* Unused outputs are left open and sit at vdd.
xbias vdd 0 ib_ring ib_samp ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid_bias vbn_buf bias

* REFERENCE
.param tr=20p
Vref ref_in 0 pulse(0 {vdd} 1n {tr} {tr} {2n-tr} 4n)
xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R
xref2 0 vdd ref_b ref INVx4_ASAP7_75t_R

* RING INPUT
* The ring stand-in holds a DC differential level for each reference cycle: +vd, 0, then -vd,
* changed while the sampler tracks.
.param vcm=0.51 vd=10m
Vin_p sp 0 pwl(0 {vcm+vd/2} 3.5n {vcm+vd/2} 3.6n {vcm} 7.5n {vcm} 7.6n {vcm-vd/2})
Vin_n sn 0 pwl(0 {vcm-vd/2} 3.5n {vcm-vd/2} 3.6n {vcm} 7.5n {vcm} 7.6n {vcm+vd/2})
Rring_p sp inp 1k
Rring_n sn inn 1k
Cring_p inp 0 8f
Cring_n inn 0 8f
xs vdd 0 ref inp inn ib_samp holdp holdn sampler

* CODE AND ENABLE DRIVERS
Vcode0 code0_b 0 dc 0
Vcode1 code1_b 0 dc 0
Vcode2 code2_b 0 dc 0
Ven en_b 0 dc 0
xcode0 0 vdd code0_b pulse0 INVx1_ASAP7_75t_R
xcode1 0 vdd code1_b pulse1 INVx1_ASAP7_75t_R
xcode2 0 vdd code2_b pulse2 INVx1_ASAP7_75t_R
xen 0 vdd en_b pump_en INVx1_ASAP7_75t_R

* DEVICE UNDER TEST
Vsupply vdd vdd_dut 0
xgm vdd_dut 0 ref holdp holdn pulse2 pulse1 pulse0 pump_en ib_pump iout gm_pump

* LOOP FILTER
* Preset holds vctrl at vmid, so the output voltage is set by vmid for each run.
xiso 0 vdd vdd iso INVx1_ASAP7_75t_R
xpre 0 vdd 0 preset INVx1_ASAP7_75t_R
Vmid vmid 0 0.35
Vprobe iout iout_f 0
xfilt vdd 0 iout_f vctrl iso preset vmid loop_filter

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = "$&vsup"

* RUN CASES
* Cases 1 to 8 step the code, 9 and 10 move vctrl to the window ends, 11 turns the pump off.
set codes = ( 0 1 2 3 4 5 6 7 3 3 3 )
set enables = ( 1 1 1 1 1 1 1 1 1 1 0 )
set vmids = ( 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.2 0.5 0.35 )
foreach n 1 2 3 4 5 6 7 8 9 10 11
  set code = $codes[$n]
  let lev0 = (1 - ($code - 2*floor($code/2)))*$supply
  let lev1 = (1 - (floor($code/2) - 2*floor($code/4)))*$supply
  let lev2 = (1 - floor($code/4))*$supply
  let leve = (1 - $enables[$n])*$supply
  alter vcode0 dc = $&lev0
  alter vcode1 dc = $&lev1
  alter vcode2 dc = $&lev2
  alter ven dc = $&leve
  alter vmid dc = $vmids[$n]
  tran 2p 12n

  let vh = v(holdp) - v(holdn)
  meas tran q_plus integ i(vprobe) from=0.5n to=4.5n
  meas tran q_zero integ i(vprobe) from=4.5n to=8.5n
  meas tran q_minus integ i(vprobe) from=8.5n to=12n
  meas tran h_plus avg vh from=1.1n to=1.5n
  meas tran h_minus avg vh from=9.1n to=9.5n
  let qmv = (q_plus - q_minus)/(h_plus - h_minus)*1e12
  let q0 = q_zero*1e15

  if $n < 9
    meas tran t_on when v(xgm.pulse)=0.35 rise=1
    meas tran t_off when v(xgm.pulse)=0.35 fall=1
    let w = (t_off - t_on)*1e12
    echo "pulse_ps_code$code = $&w"
    echo "q_fc_per_mv_code$code = $&qmv"
    echo "q_zero_fc_code$code = $&q0"
  end
  if $n = 4
    meas tran pulse_track max v(xgm.pulse) from=3.1n to=4.9n
    echo "pulse_during_track_v = $&pulse_track"
    meas tran i_supply avg i(vsupply) from=0.5n to=12n
    let power_uw = i_supply*$supply*1e6
    echo "power_uw = $&power_uw"
    let off_mv = q0/qmv
    let gm_us = qmv/w*1e6
    let start_ps = (t_on - 1n)*1e12
    echo "gm_us = $&gm_us"
    echo "pulse_start_ps = $&start_ps"
    echo "offset_mv = $&off_mv"
  end
  if $n = 9
    echo "q_fc_per_mv_vctrl_0p2 = $&qmv"
    echo "q_zero_fc_vctrl_0p2 = $&q0"
  end
  if $n = 10
    echo "q_fc_per_mv_vctrl_0p5 = $&qmv"
    echo "q_zero_fc_vctrl_0p5 = $&q0"
  end
  if $n = 11
    let qoff = abs(q_plus)*1e15
    echo "q_disabled_fc = $&qoff"
  end
  destroy all
end
.endc
.end
