boxelder-quad behavioural loop, N = 16 from a preset vctrl with 40 ps of phase error

* FITTED FIGURES
* Every block below reads its gain, range and delay from here, so a corner fit only rewrites this table.
.param ring_f_low = 2.5g             $ band 0 at the middle of the control window
.param ring_f_step = 129.03meg       $ 32 linear bands up to 6.5 GHz
.param ring_fine = 0.09              $ fine range over the control window, share of the band frequency
.param ring_amp = 0.25               $ peak differential amplitude at every stage
.param ring_cm = 0.45
.param ring_phase0 = 0               $ start phase in cycles, set by the control block
.param samp_gain = 1
.param pump_gm = 85u                 $ at the 10 uA bias, goes as 1/r_spread
.param pump_delay = 30p              $ edge to the start of the pulse
.param pump_step = 50p               $ pulse width is (code + 1) times this
.param filt_r = 8.7k
.param filt_c1 = 10p
.param filt_c2 = 0.2p
.param fll_i = 3u
.param pfd_ref_delay = 39p           $ buffer and divider delay, printed as pfd_offset_ps
.param pfd_reset = 30p
.param pfd_narrow = 100p
.param pfd_wide = 450p

* RUN
.param band = 12
.param n = 16
.param code = 3
.param t_first = 2n
.param vctrl_preset = {0.5*vdd + (n*250meg/(ring_f_low + band*ring_f_step) - 1)/ring_fine*(vdd - 0.4)}
.csparam n_div = {n}
.csparam first = {t_first}

* BLOCK MODELS
.include benches/behavioural.lib

* CORE
.subckt bhv_pll_core vdd vss ref_in band4 band3 band2 band1 band0 divn4 divn3 divn2 divn1 divn0
+ pulse2 pulse1 pulse0 ring_en pump_en fll_en iso preset div_rst
+ ck0 ck90 ck180 ck270 vctrl div up dn outside outside_wide null

* REFERENCE BUFFER
Brefb refd vss V = 0.5*v(vdd)*(1 + tanh((v(ref_in) - 0.5*v(vdd))/20m))
Rref refd ref 2k
Cref ref vss 3f                      $ sampler, pump, PFD and comparator clock inputs
Cw_ref ref vss {0.15f*wire}

* comparator clock a few gate delays after the sampling edge
Bcmp cmpd vss V = 0.5*v(vdd)*(1 + tanh((v(ref) - 0.5*v(vdd))/20m))
Rcmp cmpd cmp_clk 10k
Ccmp cmp_clk vss 3f

* BIAS
xbias vdd vss ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bhv_bias

* OSCILLATOR
xvco vdd vss band4 band3 band2 band1 band0 vctrl ring_en ib_ring ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n bhv_ring_vco

* CLOCK BUFFERS
xbuf0 vdd vss ph0p ph0n ck0 vbn_buf bhv_d2c_buffer
xbuf180 vdd vss ph0n ph0p ck180 vbn_buf bhv_d2c_buffer
xbuf90 vdd vss ph2p ph2n ck90 vbn_buf bhv_d2c_buffer
xbuf270 vdd vss ph2n ph2p ck270 vbn_buf bhv_d2c_buffer
xdmy1a vdd vss ph1p ph1n dmy1a vbn_buf bhv_d2c_buffer
xdmy1b vdd vss ph1n ph1p dmy1b vbn_buf bhv_d2c_buffer
xdmy3a vdd vss ph3p ph3n dmy3a vbn_buf bhv_d2c_buffer
xdmy3b vdd vss ph3n ph3p dmy3b vbn_buf bhv_d2c_buffer
Cl_ck0 ck0 vss {2f*wire}
Cl_ck90 ck90 vss {2f*wire}
Cl_ck180 ck180 vss {2f*wire}
Cl_ck270 ck270 vss {2f*wire}
Cl_dmy1a dmy1a vss {2f*wire}
Cl_dmy1b dmy1b vss {2f*wire}
Cl_dmy3a dmy3a vss {2f*wire}
Cl_dmy3b dmy3b vss {2f*wire}

* divider input copies and dummy lanes (INVx2 1.19 fF, four INVx4 at 2.34 fF)
Cdcp90 ck90 vss 1.19f
Cdcp180 ck180 vss 1.19f
Cdcp270 ck270 vss 1.19f
Cdmy1a dmy1a vss 10.55f
Cdmy1b dmy1b vss 10.55f
Cdmy3a dmy3a vss 10.55f
Cdmy3b dmy3b vss 10.55f

* SAMPLERS
xsamp0 vdd vss ref ph0p ph0n ib_samp0 hold0p hold0n bhv_sampler
xsamp1 vdd vss ref ph1p ph1n ib_samp1 hold1p hold1n bhv_sampler
xsamp2 vdd vss ref ph2p ph2n ib_samp2 hold2p hold2n bhv_sampler
xsamp3 vdd vss ref ph3p ph3n ib_samp3 hold3p hold3n bhv_sampler
Cw_hold1p hold1p vss {0.15f*wire}
Cw_hold1n hold1n vss {0.15f*wire}
Cw_hold3p hold3p vss {0.15f*wire}
Cw_hold3n hold3n vss {0.15f*wire}

* stage 2 sits at its minimum when stage 0 crosses upward, so the comparator reads it inverted
xnull vdd vss cmp_clk hold2n hold2p null bhv_null_comparator

* PUMPS AND FILTER
* the pump reads the stage-0 sample inverted: a late ring leaves a negative sample, which must raise vctrl
xgm vdd vss ref hold0n hold0p pulse2 pulse1 pulse0 pump_en ib_pump pump bhv_gm_pump
xdiv vdd vss ck0 divn4 divn3 divn2 divn1 divn0 div_rst div bhv_divider
xpfd vdd vss ref div div_rst up dn outside outside_wide bhv_dz_pfd
xfll vdd vss up dn fll_en ib_fll pump bhv_fll_pump
xfilt vdd vss pump vctrl iso preset vmid bhv_loop_filter
Cw_pump pump vss {0.15f*wire}
.ends bhv_pll_core

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
vref ref_src 0 PULSE(0 {vdd} {t_first} 20p 20p 1.98n 4n)
rref ref_src ref_pad 200

* CODES AND ENABLES
vb4 b4 0 {vdd*floor(band/16)}
vb3 b3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 b0 0 {vdd*(band - 2*floor(band/2))}
vn4 n4 0 {vdd*floor(n/16)}
vn3 n3 0 {vdd*(floor(n/8) - 2*floor(n/16))}
vn2 n2 0 {vdd*(floor(n/4) - 2*floor(n/8))}
vn1 n1 0 {vdd*(floor(n/2) - 2*floor(n/4))}
vn0 n0 0 {vdd*(n - 2*floor(n/2))}
vp2 p2 0 {vdd*floor(code/4)}
vp1 p1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vp0 p0 0 {vdd*(code - 2*floor(code/2))}
ven_ring en_ring 0 {vdd}
ven_pump en_pump 0 {vdd}
ven_fll en_fll 0 0
viso iso_lvl 0 0
vpreset preset_lvl 0 0
vdiv_rst div_rst_lvl 0 PWL(0 {vdd} {t_first + 100p} {vdd} {t_first + 120p} 0)
rb4 b4 band4 1k
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
rn4 n4 divn4 1k
rn3 n3 divn3 1k
rn2 n2 divn2 1k
rn1 n1 divn1 1k
rn0 n0 divn0 1k
rp2 p2 pulse2 1k
rp1 p1 pulse1 1k
rp0 p0 pulse0 1k
rring_en en_ring ring_en 1k
rpump_en en_pump pump_en 1k
rfll_en en_fll fll_en 1k
riso iso_lvl iso 1k
rpreset preset_lvl preset 1k
rdiv_rst div_rst_lvl div_rst 1k

* PLL
xcore vdd 0 ref_pad band4 band3 band2 band1 band0 divn4 divn3 divn2 divn1 divn0
+ pulse2 pulse1 pulse0 ring_en pump_en fll_en iso preset div_rst
+ ck0 ck90 ck180 ck270 vctrl div up dn outside outside_wide null bhv_pll_core

* LANE INPUTS
* four INVx4 inputs on each clock
Clane0 ck0 0 9.35f
Clane90 ck90 0 9.35f
Clane180 ck180 0 9.35f
Clane270 ck270 0 9.35f

.ic v(vctrl)={vctrl_preset} v(xcore.xfilt.c1top)={vctrl_preset}
.options method=trap

.control
set wr_singlescale
set wr_vecnames
let t_ref = 4e-9
let period = t_ref/n_div
let n_next = n_div + 1
let initial = 40e-12
let cycles = 70
let stop = first + cycles*t_ref + 0.2e-9

* START PHASE
* A short run with the ring started at phase 0 shows where the first sample lands. The start phase is then
* moved so the first sample comes 40 ps after the ring's rising zero crossing.
tran 1p 3n 0 1p
let half = 0.5*v(vdd)[0]
meas tran t_sample when v(xcore.xsamp0.hold_clk)=$&half rise=1
let from = t_sample - period/2
meas tran t_cross when v(xcore.ph0p)=v(xcore.ph0n) rise=1 from=$&from
let error = t_sample - t_cross
let shift = (initial - error)/period
let shift = shift - floor(shift)
alterparam ring_phase0 = $&shift
reset

* LOOP
tran 1p $&stop 0 1p
let half = 0.5*v(vdd)[0]
let vctrl_start = v(vctrl)[0]
let run_end = time[length(time) - 1]
let k = 0
let worst = 0
let offset = 0
let settle = 0
let count_err = 0
* A failed measure keeps its old value, so each one is cleared first.
while k < cycles
  let t_sample = 0
  let t_cross = 0
  let from = first + k*t_ref - 1e-9
  meas tran t_sample when v(xcore.xsamp0.hold_clk)=$&half rise=1 from=$&from
  let from = t_sample - period/2
  meas tran t_cross when v(xcore.ph0p)=v(xcore.ph0n) rise=1 from=$&from
  let error = (t_sample - t_cross)*1e12
  if k eq 0
    let initial_err_ps = error
  end
  if abs(error) ge 5
    let settle = k + 1
  end
  if k ge cycles - 20
    if abs(error) gt worst
      let worst = abs(error)
    end
    let offset = offset + error/20
    if k lt cycles - 1
      let t_nth = 0
      let t_next = 0
      meas tran t_nth when v(ck0)=$&half rise=$&n_div from=$&t_sample
      meas tran t_next when v(ck0)=$&half rise=$&n_next from=$&t_sample
      let t_ref_next = t_sample + t_ref
      if (t_nth ge t_ref_next) or (t_next lt t_ref_next)
        let count_err = 1
      end
    end
  end
  echo cycle $&k err_ps $&error
  let k = k + 1
end

* LOCKED STATE
let from = run_end - 20*t_ref
meas tran vctrl_locked avg v(vctrl) from=$&from to=$&run_end
meas tran vctrl_ripple pp v(vctrl) from=$&from to=$&run_end
meas tran null_low min v(null) from=$&from to=$&run_end
meas tran outside_high max v(outside) from=$&from to=$&run_end
meas tran wide_high max v(outside_wide) from=$&from to=$&run_end
let t_ref_edge = 0
let t_div_edge = 0
let from = run_end - 3*t_ref
meas tran t_ref_edge when v(xcore.ref)=$&half rise=1 from=$&from
let from = t_ref_edge - t_ref/2
meas tran t_div_edge when v(div)=$&half rise=1 from=$&from
let pfd_offset_ps = (t_div_edge - t_ref_edge)*1e12
let run_end_ns = run_end*1e9

echo initial_err_ps = $&initial_err_ps
echo lock_err_ps = $&worst
echo lock_offset_ps = $&offset
echo settle_cycles = $&settle
echo count_err = $&count_err
echo vctrl_start = $&vctrl_start
echo pfd_offset_ps = $&pfd_offset_ps
echo run_end_ns = $&run_end_ns

wrdata loop_behavioural.txt v(ref_pad) v(xcore.xsamp0.hold_clk) v(xcore.xsamp0.isop) v(xcore.xsamp0.ison) v(xcore.ph0p) v(xcore.ph0n) v(ck0) v(vctrl) v(div) v(null) v(outside) v(outside_wide)
.endc
.end
