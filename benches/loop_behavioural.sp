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

* DIGITAL MODELS
* XSPICE parts default to 1 ns of delay, so every delay is written out.
.model bhv_adc adc_bridge(in_low={0.5*vdd - 1m} in_high={0.5*vdd + 1m} rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model bhv_dff d_dff(clk_delay=14p set_delay=9p reset_delay=9p rise_delay=1p fall_delay=1p ic=0)
.model bhv_and d_and(rise_delay=5p fall_delay=5p)
.model bhv_or d_or(rise_delay=5p fall_delay=5p)
.model bhv_nor d_nor(rise_delay=5p fall_delay=5p)
.model bhv_xor d_xor(rise_delay=5p fall_delay=5p)
.model bhv_xnor d_xnor(rise_delay=5p fall_delay=5p)
.model bhv_inv d_inverter(rise_delay=5p fall_delay=5p)
.model bhv_high d_pullup(load=1f)
.model bhv_low d_pulldown(load=1f)
.model bhv_ref_copy d_buffer(rise_delay={pfd_ref_delay} fall_delay={pfd_ref_delay})
.model bhv_reset_delay d_buffer(rise_delay={pfd_reset} fall_delay={pfd_reset})
.model bhv_narrow d_buffer(rise_delay={pfd_narrow} fall_delay={pfd_narrow})
.model bhv_wide d_buffer(rise_delay={pfd_wide} fall_delay={pfd_wide})

* BIAS
* A beta multiplier sets its current by 1/R^2, so each output moves with r_spread squared.
.subckt bhv_bias vdd vss ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid
Iring vdd ib_ring {20u/(r_spread*r_spread)}
Isamp0 vdd ib_samp0 {10u/(r_spread*r_spread)}
Isamp1 vdd ib_samp1 {10u/(r_spread*r_spread)}
Isamp2 vdd ib_samp2 {10u/(r_spread*r_spread)}
Isamp3 vdd ib_samp3 {10u/(r_spread*r_spread)}
Ipump vdd ib_pump {10u/(r_spread*r_spread)}
Ifll vdd ib_fll {10u/(r_spread*r_spread)}
Emid vmid vss vdd vss 0.5
.ends bhv_bias

* RING
* The ring is a phase integrator. Its frequency follows the band and vctrl but not ib, because the
* transistor ring sets its own band currents from ib and the band search absorbs their spread.
.subckt bhv_ring_vco vdd vss band4 band3 band2 band1 band0 vctrl ring_en ib ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
Rib ib vss 20k                       $ diode node at 0.4 V for 20 uA

Bcode code vss V = 16*u(v(band4) - 0.5*v(vdd)) + 8*u(v(band3) - 0.5*v(vdd)) + 4*u(v(band2) - 0.5*v(vdd))
+ + 2*u(v(band1) - 0.5*v(vdd)) + u(v(band0) - 0.5*v(vdd))
Bfreq freq vss V = 1e-9*(ring_f_low + v(code)*ring_f_step)*(1 + ring_fine*(v(vctrl) - 0.5*v(vdd))/(v(vdd) - 0.4))

* phase in cycles on 1 pF, held at the start phase at the operating point and while ring_en is low
Bphase vss phase I = (time > 0 && v(ring_en) > 0.5*v(vdd)) ? 1e-3*v(freq) : 1e-3*(ring_phase0 - v(phase))
Cphase phase vss 1p

B0p s0p vss V = ring_cm + 0.5*ring_amp*sin(6.283185307*v(phase))
B0n s0n vss V = ring_cm - 0.5*ring_amp*sin(6.283185307*v(phase))
B1p s1p vss V = ring_cm + 0.5*ring_amp*sin(6.283185307*v(phase) - 0.785398163)
B1n s1n vss V = ring_cm - 0.5*ring_amp*sin(6.283185307*v(phase) - 0.785398163)
B2p s2p vss V = ring_cm + 0.5*ring_amp*sin(6.283185307*v(phase) - 1.570796327)
B2n s2n vss V = ring_cm - 0.5*ring_amp*sin(6.283185307*v(phase) - 1.570796327)
B3p s3p vss V = ring_cm + 0.5*ring_amp*sin(6.283185307*v(phase) - 2.356194490)
B3n s3n vss V = ring_cm - 0.5*ring_amp*sin(6.283185307*v(phase) - 2.356194490)

* OUTPUTS
R0p s0p ph0p 1k                      $ stage output resistance
R0n s0n ph0n 1k
R1p s1p ph1p 1k
R1n s1n ph1n 1k
R2p s2p ph2p 1k
R2n s2n ph2n 1k
R3p s3p ph3p 1k
R3n s3n ph3n 1k
Cl_ph0p ph0p vss {2f*wire}
Cl_ph0n ph0n vss {2f*wire}
Cl_ph1p ph1p vss {2f*wire}
Cl_ph1n ph1n vss {2f*wire}
Cl_ph2p ph2p vss {2f*wire}
Cl_ph2n ph2n vss {2f*wire}
Cl_ph3p ph3p vss {2f*wire}
Cl_ph3n ph3n vss {2f*wire}
.ends bhv_ring_vco

* CLOCK BUFFER
.subckt bhv_d2c_buffer vdd vss inp inn out
Cinp inp vss 1f
Cinn inn vss 1f
Bdrive drive vss V = 0.5*v(vdd)*(1 + tanh((v(inp) - v(inn))/10m))
Rout drive out 1k
.ends bhv_d2c_buffer

* SAMPLER
.subckt bhv_sampler vdd vss ref inp inn ib holdp holdn
Rib ib vss 40k
Cinp inp vss 0.5f                    $ isolation input, the same in track and hold
Cinn inn vss 0.5f

Bisop isop vss V = 0.5*(v(inp) + v(inn)) + 0.5*samp_gain*(v(inp) - v(inn))
Bison ison vss V = 0.5*(v(inp) + v(inn)) - 0.5*samp_gain*(v(inp) - v(inn))
Bclock hold_clk vss V = 0.5*v(vdd)*(1 + tanh((v(ref) - 0.5*v(vdd))/20m))

* track while hold_clk is low, 2 ps time constant
Btrackp isop holdp I = 10m*(v(isop) - v(holdp))*(1 - v(hold_clk)/v(vdd))
Btrackn ison holdn I = 10m*(v(ison) - v(holdn))*(1 - v(hold_clk)/v(vdd))
Choldp holdp vss 20f
Choldn holdn vss 20f
.ends bhv_sampler

* NULL COMPARATOR
.subckt bhv_null_comparator vdd vss clk inp inn q
Bdecide decide vss V = 0.5*v(vdd)*(1 + tanh((v(inp) - v(inn))/1m))
aadc [clk decide] [dclk ddecide] bhv_adc
alatch ddecide dclk null null dq null bhv_dff
adac [dq] [qd] bhv_dac
* The core names this net null, which an XSPICE port would read as no connection, so a resistor drives it.
Rq qd q 100
.ends bhv_null_comparator

* GM PUMP
.subckt bhv_gm_pump vdd vss ref holdp holdn pulse2 pulse1 pulse0 pump_en ib iout
Rib ib vss 40k

* time since the reference edge, 1 V per ns
Bramp vss ramp I = v(ref) > 0.5*v(vdd) ? 1e-3 : -10m*v(ramp)
Cramp ramp vss 1p

Bcode code vss V = 4*u(v(pulse2) - 0.5*v(vdd)) + 2*u(v(pulse1) - 0.5*v(vdd)) + u(v(pulse0) - 0.5*v(vdd))
* The ramp passes back through the window as it discharges, so the window is also gated by ref.
Bwindow window vss V = 0.125*(1 + tanh((v(ramp) - 1e9*pump_delay)/3m))
+ *(1 + tanh((1e9*pump_delay + 1e9*pump_step*(v(code) + 1) - v(ramp))/3m))
+ *(1 + tanh((v(ref) - 0.5*v(vdd))/20m))

* Gm goes as the square root of the bias current, so as 1/r_spread from the beta multiplier
Bout vdd iout I = pump_gm*sqrt(max(v(ib), 0)/0.4)*(v(holdp) - v(holdn))*v(window)*u(v(pump_en) - 0.5*v(vdd))
.ends bhv_gm_pump

* LOOP FILTER
.subckt bhv_loop_filter vdd vss iout vctrl iso preset vmid
R1 vctrl c1top {filt_r*r_spread}
C1 c1top vss {filt_c1*c_spread}
C2 vctrl vss {filt_c2*c_spread}

Biso iout vctrl I = 1m*(v(iout) - v(vctrl))*u(0.5*v(vdd) - v(iso))
Bpreset vmid vctrl I = 1m*(v(vmid) - v(vctrl))*u(v(preset) - 0.5*v(vdd))
Rkeep iout vss 1g                    $ keeps the pump node defined while iso is high
.ends bhv_loop_filter

* FLL PUMP
.subckt bhv_fll_pump vdd vss up dn fll_en ib iout
Rib ib vss 40k
Bout vdd iout I = fll_i*max(v(ib), 0)/0.4*(u(v(up) - 0.5*v(vdd)) - u(v(dn) - 0.5*v(vdd)))*u(v(fll_en) - 0.5*v(vdd))
.ends bhv_fll_pump

* DIVIDER
* Counts 0 to N-1 and wraps. div is high for counts 0 to 7 once the count has passed 8 after reset, so the
* first rising edge comes N clock edges after div_rst falls.
.subckt bhv_divider vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst div
Cclk clk vss 1.2f                    $ one INVx2 input
aadc [clk div_rst divn4 divn3 divn2 divn1 divn0] [dclk drst n4 n3 n2 n1 n0] bhv_adc

* COUNT
aq0 d0 dclk null drst q0 q0b bhv_dff
aq1 d1 dclk null drst q1 null bhv_dff
aq2 d2 dclk null drst q2 null bhv_dff
aq3 d3 dclk null drst q3 null bhv_dff
aq4 d4 dclk null drst q4 null bhv_dff

* COUNT PLUS ONE
as1 [q1 q0] s1 bhv_xor
ac2 [q1 q0] c2 bhv_and
as2 [q2 c2] s2 bhv_xor
ac3 [q2 c2] c3 bhv_and
as3 [q3 c3] s3 bhv_xor
ac4 [q3 c3] c4 bhv_and
as4 [q4 c4] s4 bhv_xor

* WRAP AT N
ae0 [q0b n0] e0 bhv_xnor
ae1 [s1 n1] e1 bhv_xnor
ae2 [s2 n2] e2 bhv_xnor
ae3 [s3 n3] e3 bhv_xnor
ae4 [s4 n4] e4 bhv_xnor
awrap [e0 e1 e2 e3 e4] wrap bhv_and
ahold wrap keep bhv_inv
ad0 [q0b keep] d0 bhv_and
ad1 [s1 keep] d1 bhv_and
ad2 [s2 keep] d2 bhv_and
ad3 [s3 keep] d3 bhv_and
ad4 [s4 keep] d4 bhv_and

* OUTPUT
aone one bhv_high
aarm one q3 null drst armed null bhv_dff
alow [q3 q4] low bhv_nor
aout [low armed] dout bhv_and
adac [dout] [div] bhv_dac
.ends bhv_divider

* DEAD-ZONE PFD
.subckt bhv_dz_pfd vdd vss ref div rst up dn outside outside_wide
aadc [ref div rst] [dref ddiv drst] bhv_adc
aone one bhv_high
azero zero bhv_low

* TRI-STATE CORE
aref dref drefd bhv_ref_copy
aupff one drefd null clear upr null bhv_dff
adnff one ddiv null clear dnr null bhv_dff
aboth [upr dnr] both bhv_and
aboth_late both both_late bhv_reset_delay
aclear [both_late drst] clear bhv_or

* WINDOWS
* Each edge is copied late by the window, and the other side's raw output must not have arrived by
* then. No short pulse passes through a delay, because XSPICE delays let short pulses through as glitches.
aref_n drefd ref_n bhv_narrow
adiv_n ddiv div_n bhv_narrow
aref_w drefd ref_w bhv_wide
adiv_w ddiv div_w bhv_wide
aupclr [dnr drst] up_clear bhv_or
adnclr [upr drst] dn_clear bhv_or
aup_n upr ref_n null up_clear up_n null bhv_dff
adn_n dnr div_n null dn_clear dn_n null bhv_dff
aup_w upr ref_w null up_clear up_w null bhv_dff
adn_w dnr div_w null dn_clear dn_w null bhv_dff

* OUTSIDE FLAGS
* Each flag is set by its window and read and cleared on the falling reference edge.
arefl drefd ref_low bhv_inv
aany_n [up_n dn_n] any_n bhv_or
aany_w [up_w dn_w] any_w bhv_or
aflag_n zero ref_low any_n drst flag_n null bhv_dff
aflag_w zero ref_low any_w drst flag_w null bhv_dff
aout_n flag_n ref_low null drst out_n null bhv_dff
aout_w flag_w ref_low null drst out_w null bhv_dff

adac [up_n dn_n out_n out_w] [up dn outside outside_wide] bhv_dac
.ends bhv_dz_pfd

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
xbias vdd vss ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid bhv_bias

* OSCILLATOR
xvco vdd vss band4 band3 band2 band1 band0 vctrl ring_en ib_ring ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n bhv_ring_vco

* CLOCK BUFFERS
xbuf0 vdd vss ph0p ph0n ck0 bhv_d2c_buffer
xbuf180 vdd vss ph0n ph0p ck180 bhv_d2c_buffer
xbuf90 vdd vss ph2p ph2n ck90 bhv_d2c_buffer
xbuf270 vdd vss ph2n ph2p ck270 bhv_d2c_buffer
xdmy1a vdd vss ph1p ph1n dmy1a bhv_d2c_buffer
xdmy1b vdd vss ph1n ph1p dmy1b bhv_d2c_buffer
xdmy3a vdd vss ph3p ph3n dmy3a bhv_d2c_buffer
xdmy3b vdd vss ph3n ph3p dmy3b bhv_d2c_buffer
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
