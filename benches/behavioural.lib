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
.subckt bhv_bias vdd vss ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf
Iring vdd ib_ring {20u/(r_spread*r_spread)}
Isamp0 vdd ib_samp0 {10u/(r_spread*r_spread)}
Isamp1 vdd ib_samp1 {10u/(r_spread*r_spread)}
Isamp2 vdd ib_samp2 {10u/(r_spread*r_spread)}
Isamp3 vdd ib_samp3 {10u/(r_spread*r_spread)}
Ipump vdd ib_pump {10u/(r_spread*r_spread)}
Ifll vdd ib_fll {10u/(r_spread*r_spread)}
Emid vmid vss vdd vss 0.5
Rbuf vbn_buf vss 20k                 $ the tail gate, near 0.3 V
Ibuf vdd vbn_buf {15u/(r_spread*r_spread)}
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
.subckt bhv_d2c_buffer vdd vss inp inn out vbn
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
* Counts 0 to N-1 and wraps, div high for counts 0 to 7. div_rst is taken on the clk falling edge and
* the count restarts there one edge after its wrap with div high, so the first div edge follows that
* release and the grid is that of the rising edge before it, as in the transistor divider.
.subckt bhv_divider vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst div
Cclk clk vss 1.2f                    $ one INVx2 input
aadc [clk div_rst divn4 divn3 divn2 divn1 divn0] [dclk drst n4 n3 n2 n1 n0] bhv_adc

* RESET RELEASE
* The internal reset asserts with div_rst at once and releases on the falling edge after it, half a
* period from the rising edge near which the logic releases div_rst.
aclk_n dclk dclk_n bhv_inv
acatch drst dclk_n drst null caught null bhv_dff
arun [drst caught] running bhv_nor
aheld running held bhv_inv

* COUNT
aq0 d0 dclk null held q0 q0b bhv_dff
aq1 d1 dclk null held q1 null bhv_dff
aq2 d2 dclk null held q2 null bhv_dff
aq3 d3 dclk null held q3 null bhv_dff
aq4 d4 dclk null held q4 null bhv_dff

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
alow [q3 q4] low bhv_nor
aout [low running] dout bhv_and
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

