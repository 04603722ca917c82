sampler bench: held value, droop, isolation stage, ring-side capacitance and kickback
* At -40 C the operating point does not converge reliably without a shunt on every node. 10 Gohm
* moves a held value by about 20 uV in 1 ns, nearly all of it common mode.
.options method=trap rshunt=1e10

vdd vdd 0 {vdd}

* BIAS
* Unused outputs are left open and sit at vdd.
xbias vdd 0 ib_ring ib_samp ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid_bias vbn_buf bias

* REFERENCE
* Edges land at 8 ns plus 4 ns steps, each shifted from the ring crossing by the offset list.
.param tr=20p
Vref_dc ref_a 0 dc 0
Vref ref_in ref_a pwl(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0
+ {8n-30p} 0 {8n-30p+tr} {vdd} {10n-30p} {vdd} {10n-30p+tr} 0
+ {12n-20p} 0 {12n-20p+tr} {vdd} {14n-20p} {vdd} {14n-20p+tr} 0
+ {16n-10p} 0 {16n-10p+tr} {vdd} {18n-10p} {vdd} {18n-10p+tr} 0
+ {20n} 0 {20n+tr} {vdd} {22n} {vdd} {22n+tr} 0
+ {24n+10p} 0 {24n+10p+tr} {vdd} {26n+10p} {vdd} {26n+10p+tr} 0
+ {28n+20p} 0 {28n+20p+tr} {vdd} {30n+20p} {vdd} {30n+20p+tr} 0
+ {32n+30p} 0 {32n+30p+tr} {vdd} {34n+30p} {vdd} {34n+30p+tr} 0)
xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R
xref2 0 vdd ref_b ref INVx4_ASAP7_75t_R

* RING NODES
* Until ring_vco is characterised, a 4 GHz sine through 1 kohm onto 8 fF stands in for stage 0.
* The sine starts at 6 ns. Before that a 50 mV differential DC input shows the switch kickback.
.param vcm=0.51 vamp=0.125 fring=4g
Vsin_p sp 0 dc {vcm} ac 1 sin({vcm} {vamp} {fring} 6n 0 0)
Vsin_n sn 0 dc {vcm} ac 1 180 sin({vcm} {-vamp} {fring} 6n 0 0)
Vofs_p op sp pwl(0 25m 5n 25m 5.5n 0)
Vofs_n on sn pwl(0 -25m 5n -25m 5.5n 0)
Rring_p op inp 1k
Rring_n on inn 1k
Cring_p inp 0 8f
Cring_n inn 0 8f
Vprobe_p inp inp_dut 0
Vprobe_n inn inn_dut 0

* DEVICE UNDER TEST
Vsupply vdd vdd_dut 0
xs vdd_dut 0 ref inp_dut inn_dut ib_samp holdp holdn sampler

* NEXT STAGE
* The stage-0 copy drives the pump inverted, as in pll_core. Preset holds vctrl at vmid, so the
* deck has a DC solution for the capacitance runs.
xcode0 0 vdd 0 pulse0 INVx1_ASAP7_75t_R
xcode1 0 vdd 0 pulse1 INVx1_ASAP7_75t_R
xcode2 0 vdd vdd pulse2 INVx1_ASAP7_75t_R
xen 0 vdd 0 pump_en INVx1_ASAP7_75t_R
xiso 0 vdd vdd iso INVx1_ASAP7_75t_R
xpre 0 vdd 0 preset INVx1_ASAP7_75t_R
Vmid vmid 0 {vdd/2}
xgm vdd 0 ref holdn holdp pulse2 pulse1 pulse0 pump_en ib_pump pump gm_pump
xfilt vdd 0 pump vctrl iso preset vmid loop_filter

.control
set num_threads=1
tran 1p 36n
let half = v(vdd)[0]/2
let vsup = v(vdd)[0]
set supply = "$&vsup"
let vin_d = v(inp) - v(inn)
let viso_d = v(xs.isop) - v(xs.ison)
let vhold_d = v(holdp) - v(holdn)

* KICKBACK
meas tran qp_rise integ i(vprobe_p) from=1n to=1.3n
meas tran qn_rise integ i(vprobe_n) from=1n to=1.3n
meas tran qp_fall integ i(vprobe_p) from=3n to=3.3n
meas tran qn_fall integ i(vprobe_n) from=3n to=3.3n
let kick_diff_rise_ac = (qp_rise - qn_rise)*1e18
let kick_diff_fall_ac = (qp_fall - qn_fall)*1e18
let kick_cm_rise_ac = (qp_rise + qn_rise)*0.5e18
let kick_cm_fall_ac = (qp_fall + qn_fall)*0.5e18

* ISOLATION STAGE
meas tran tin_trk when vin_d=0 rise=1 from=6.6n
meas tran tiso_trk when viso_d=0 rise=1 from=6.6n
meas tran tin_hld when vin_d=0 rise=1 from=8.6n
meas tran tiso_hld when viso_d=0 rise=1 from=8.6n
let t_a = tin_trk - 5p
let t_b = tin_trk + 5p
meas tran vin_a find vin_d at=$&t_a
meas tran vin_b find vin_d at=$&t_b
let t_a = tiso_trk - 5p
let t_b = tiso_trk + 5p
meas tran viso_a find viso_d at=$&t_a
meas tran viso_b find viso_d at=$&t_b
let sin_trk = (vin_b - vin_a)/10p
let siso_trk = (viso_b - viso_a)/10p
meas tran ain_pp pp vin_d from=6.5n to=7.5n
meas tran aiso_pp pp viso_d from=6.5n to=7.5n
let iso_delay_track_ps = (tiso_trk - tin_trk)*1e12
let iso_delay_hold_ps = (tiso_hld - tin_hld)*1e12
let iso_gain_slope = siso_trk/sin_trk
let iso_gain_amp = aiso_pp/ain_pp
let ring_slope_mv_ps = sin_trk*1e-9

* HELD VALUE AGAINST EDGE OFFSET
let offs = vector(7)
let held = vector(7)
let droop = vector(7)
let k = 0
while k < 7
  let kr = k + 2
  meas tran tref when v(ref)=$&half rise=$&kr
  let t_start = tref - 150p
  meas tran tcr when vin_d=0 rise=1 from=$&t_start
  let t_early = tref + 60p
  let t_late = tref + 1n
  meas tran h_early find vhold_d at=$&t_early
  meas tran h_late find vhold_d at=$&t_late
  let offs[k] = (tref - tcr)*1e12
  let held[k] = h_early*1e3
  let droop[k] = (h_late - h_early)*1e3
  let o = offs[k]
  let h = held[k]
  let d = droop[k]
  echo "edge $&k offset $&o ps held $&h mV droop $&d mV"
  let k = k + 1
end
let hold_slope_mv_ps = (held[4] - held[2])/(offs[4] - offs[2])
let sample_offset_ps = offs[3] - held[3]/hold_slope_mv_ps
let hold_gain = hold_slope_mv_ps/ring_slope_mv_ps
let droop_max_mv = vecmax(abs(droop))
meas tran vcm_hold avg v(holdp) from=20.1n to=21n
meas tran i_supply avg i(vsupply) from=8n to=36n
let power_uw = i_supply*vsup*1e6

echo "iso_delay_track_ps = $&iso_delay_track_ps"
echo "iso_delay_hold_ps = $&iso_delay_hold_ps"
echo "iso_gain_slope = $&iso_gain_slope"
echo "iso_gain_amp = $&iso_gain_amp"
echo "ring_slope_mv_ps = $&ring_slope_mv_ps"
echo "hold_slope_mv_ps = $&hold_slope_mv_ps"
echo "hold_gain = $&hold_gain"
echo "sample_offset_ps = $&sample_offset_ps"
echo "hold_cm_v = $&vcm_hold"
echo "droop_max_mv = $&droop_max_mv"
echo "power_uw = $&power_uw"
echo "kick_diff_rise_ac = $&kick_diff_rise_ac"
echo "kick_diff_fall_ac = $&kick_diff_fall_ac"
echo "kick_cm_rise_ac = $&kick_cm_rise_ac"
echo "kick_cm_fall_ac = $&kick_cm_fall_ac"

* RING-SIDE CAPACITANCE
* Each figure names its own plot, so a failed second analysis cannot reuse the first one's data.
ac lin 1 4g 4g
let cin_track_ff = imag(ac1.vprobe_p#branch/ac1.v(inp))/(2*pi*4e9)*1e15
set cin_track = "$&cin_track_ff"
alter vref_dc dc = $supply
ac lin 1 4g 4g
let cin_hold_ff = imag(ac2.vprobe_p#branch/ac2.v(inp))/(2*pi*4e9)*1e15
let cin_change_ff = cin_hold_ff - $cin_track
echo "cin_track_ff = $cin_track"
echo "cin_hold_ff = $&cin_hold_ff"
echo "cin_change_ff = $&cin_change_ff"
.endc
.end
