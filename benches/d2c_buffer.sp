d2c_buffer: duty, delay and power from 3.5 to 4.75 GHz
.param fin=4e9 vcm=0.51 vamp=0.13
vdd vdd 0 {vdd}
vsup vdd vddb 0

* BIAS
* Unused outputs are left open and sit at vdd.
xbias vdd 0 ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bias

* RING STAND-IN
* The ring stage is not written yet, so a sine through 1 kohm stands in for its output.
vp sp 0 sin({vcm} {vamp} {fin} 0 0 0)
vn sn 0 sin({vcm} {-vamp} {fin} 0 0 0)
rp sp inp 1k
rn sn inn 1k

xdut vddb 0 inp inn out vbn_buf d2c_buffer

* PHASE LINE AND FANOUT
cphase out 0 {2f*wire}
xl0 0 vdd out lane0 INVx4_ASAP7_75t_R
xl1 0 vdd out lane1 INVx4_ASAP7_75t_R
xl2 0 vdd out lane2 INVx4_ASAP7_75t_R
xl3 0 vdd out lane3 INVx4_ASAP7_75t_R
xdiv 0 vdd out divclk INVx2_ASAP7_75t_R

.options method=trap
.control
set num_threads=1

* TAIL CURRENT
* The pair is balanced at the operating point, where the tail current is read. The kit devices
* give no current vector in a transient, and the sweep's vectors must sit in the const plot.
op
setplot const
let itail_ua = 1e6*@n.xdut.ntail[ids]

let vsupply = 0
let duty_min = 100
let duty_max = 0
let runs = 0

* SWEEP
* frequency GHz, common mode V, amplitude V (single-ended peak)
compose cases values 3.5 0.51 0.13 4.75 0.51 0.13 4.0 0.35 0.1 4.0 0.55 0.175 4.0 0.51 0.13
let ncase = length(cases)/3
let k = 0
while k < ncase
  let fcase = cases[3*k]*1e9
  let cmcase = cases[3*k+1]
  let ampcase = cases[3*k+2]
  alterparam fin = $&fcase
  alterparam vcm = $&cmcase
  alterparam vamp = $&ampcase
  reset
  let tstop = 20/fcase
  let tmeas = 12/fcase
  tran 1p $&tstop
  let vsupply = v(vdd)[0]
  let half = vsupply/2
  meas tran tr1 when v(out)=half rise=1 td=$&tmeas
  meas tran tr2 when v(out)=half rise=2 td=$&tmeas
  meas tran tf1 when v(out)=half fall=1 td=$&tr1
  let period = tr2 - tr1
  let duty = 100*(tf1 - tr1)/period
  let runs = runs + 1
  if duty < duty_min
    let duty_min = duty
  end
  if duty > duty_max
    let duty_max = duty
  end
  let tlook = tr1 - period
  let vdiff = v(inp) - v(inn)
  meas tran tx when vdiff=0 rise=1 td=$&tlook
  let delay = 1e12*(tr1 - tx)
  let pw = v(vdd)*i(vsup)
  meas tran pavg avg pw from=$&tmeas to=$&tstop
  echo "case $&k f=$&fcase cm=$&cmcase amp=$&ampcase duty=$&duty delay=$&delay p=$&pavg"
  if k = ncase - 1
    let duty_pct = duty
    let delay_ps = delay
    let power_uw = 1e6*pavg
    let ibuf_ua = power_uw/vsupply
  end
  let k = k + 1
end

echo "duty_pct = $&duty_pct"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
echo "ibuf_ua = $&ibuf_ua"
echo "itail_ua = $&itail_ua"
echo "runs = $&runs"
.endc
.end
