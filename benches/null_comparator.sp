null_comparator bench: decisions at +/-2 mV and +/-0.5 mV of held input, delay and power
* At -40 C the operating point does not converge reliably without a shunt on every node. 10 Gohm
* moves a held value by about 20 uV in 1 ns, nearly all of it common mode.
.options method=trap rshunt=1e10

vdd vdd 0 {vdd}

* BIAS
* Unused outputs are left open and sit at vdd.
xbias vdd 0 ib_ring ib_samp ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid_bias vbn_buf bias

* REFERENCE AND COMPARATOR CLOCK
* Same buffer and four-inverter clock delay as in pll_core.
.param tr=20p
Vref ref_in 0 pulse(0 {vdd} 1n {tr} {tr} {2n-tr} 4n)
xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R
xref2 0 vdd ref_b ref INVx4_ASAP7_75t_R
xcmp1 0 vdd ref cmp1 INVx1_ASAP7_75t_R
xcmp2 0 vdd cmp1 cmp2 INVx1_ASAP7_75t_R
xcmp3 0 vdd cmp2 cmp3 INVx1_ASAP7_75t_R
xcmp4 0 vdd cmp3 clk INVx1_ASAP7_75t_R

* SAMPLED INPUT
* The ring stand-in holds +2, -2, +0.5 and -0.5 mV for one reference cycle each, changed while the
* sampler tracks.
.param vcm=0.51
Vin_p sp 0 pwl(0 {vcm+1m} 3.5n {vcm+1m} 3.6n {vcm-1m} 7.5n {vcm-1m} 7.6n {vcm+0.25m}
+ 11.5n {vcm+0.25m} 11.6n {vcm-0.25m})
Vin_n sn 0 pwl(0 {vcm-1m} 3.5n {vcm-1m} 3.6n {vcm+1m} 7.5n {vcm+1m} 7.6n {vcm-0.25m}
+ 11.5n {vcm-0.25m} 11.6n {vcm+0.25m})
Rring_p sp inp 1k
Rring_n sn inn 1k
Cring_p inp 0 8f
Cring_n inn 0 8f
xs vdd 0 ref inp inn ib_samp holdp holdn sampler

* DEVICE UNDER TEST
Vsupply vdd vdd_cmp 0
xdut vdd_cmp 0 clk holdp holdn q null_comparator
xload 0 vdd q q_load INVx1_ASAP7_75t_R

.control
set num_threads=1
tran 2p 17n
let half = v(vdd)[0]/2
let vh = v(holdp) - v(holdn)
let k = 1
while k < 5
  let t_edge = 1n + (k - 1)*4n
  let t_hold = t_edge + 50p
  let t_q = t_edge + 3.5n
  meas tran held find vh at=$&t_hold
  meas tran qv find v(q) at=$&t_q
  let held_mv = held*1e3
  let qn = qv/v(vdd)[0]
  echo "held_mv_$&k = $&held_mv"
  echo "q_norm_$&k = $&qn"
  let k = k + 1
end

* delay on the third edge, where q goes from low to high
meas tran t_clk when v(clk)=$&half rise=3
meas tran t_q when v(q)=$&half rise=1 from=$&t_clk
meas tran i_avg avg i(vsupply) from=1n to=17n
let delay_ps = (t_q - t_clk)*1e12
let power_uw = i_avg*v(vdd)[0]*1e6
echo "decision_delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
.endc
.end
