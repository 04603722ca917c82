bhv_divider as the loop bench's fitted divider: first div edge and grid edge after a release near a clk rising edge
.param vdd=0.7 wire=1
.param pfd_ref_delay=39p pfd_reset=30p pfd_narrow=100p pfd_wide=450p
.param fclk=4e9 nsel=16 offset=0
.param tref=1n
* clk rising edge after the reference edge, as in the divider bench's loop case at tt
.param tedge={tref + 23.7p}
.param trst={tedge + offset}
.include ../../benches/behavioural.lib

* FITTED DIVIDER
* built as the loop bench builds it, with the extra delay that takes the total from clk to div to
* the transistor divider's 71.4 ps at tt (37.1 ps of it from the clk node to div inside bhv_divider,
* measured by this deck as clk_to_div_ps less the extra)
.subckt fit_divider vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst div
xcount vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst early bhv_divider
aearly [early] [dearly] bhv_adc
alate dearly dlate fit_divider_delay
adiv [dlate] [div] bhv_dac
.ends fit_divider
.model fit_divider_delay d_buffer(rise_delay=34.3p fall_delay=34.3p)

vdd vdd 0 {vdd}

* CLOCK
* 20 ps edges through the fitted buffer's 1 kohm output, on the phase line's wire load; the source
* starts four periods early so the divider sees clk falling edges under div_rst
vck ck_src 0 pulse(0 {vdd} {tedge - 13.2p - 4/fclk} 20p 20p {0.5/fclk - 20p} {1/fclk})
rck ck_src clk 1k
cphase clk 0 {2f*wire}

* CODES
vn4 divn4 0 {vdd*floor(nsel/16)}
vn3 divn3 0 {vdd*(floor(nsel/8) - 2*floor(nsel/16))}
vn2 divn2 0 {vdd*(floor(nsel/4) - 2*floor(nsel/8))}
vn1 divn1 0 {vdd*(floor(nsel/2) - 2*floor(nsel/4))}
vn0 divn0 0 {vdd*(nsel - 2*floor(nsel/2))}

* RESET
vrst rst_src 0 pwl(0 {vdd} {trst - 10p} {vdd} {trst + 10p} 0)
rrst rst_src div_rst 1k
crst div_rst 0 1f

xdut vdd 0 clk divn4 divn3 divn2 divn1 divn0 div_rst div fit_divider

* NEXT STAGE
cload div 0 1.2f

.options method=trap
.control
set num_threads=1
set failed = 0
* clk edge after the release plus 100 ps (a list entry cannot start with a minus sign)
compose cases values 97 103 40 160 230
let ncase = length(cases)
let k = 0
while k < ncase
  let shift = 1e-12*(cases[k] - 100)
  alterparam offset = $&shift
  reset
  tran 0.5p 9.6n 0 0.5p

  * A failed meas keeps the value before it, so each is cleared first and counted if still clear.
  let half = 0.35
  let period = 250p
  let trst = 0
  let tnear = 0
  let tdiv1 = 0
  let tdiv2 = 0
  let tdiv3 = 0
  let tlast = 0
  meas tran trst when v(div_rst)=half fall=1
  let from = trst - period/2
  meas tran tnear when v(clk)=half rise=1 td=$&from
  meas tran tdiv1 when v(div)=half rise=1 td=$&trst
  meas tran tdiv2 when v(div)=half rise=2 td=$&trst
  meas tran tdiv3 when v(div)=half rise=3 td=$&trst
  let from = tdiv2 - period
  meas tran tlast when v(clk)=half rise=1 td=$&from
  if trst*tnear*tdiv1*tdiv2*tdiv3*tlast = 0
    let failed = $failed + 1
    set failed = "$&failed"
  end
  let release = 1e12*(trst - tnear)
  let clk_ps = 1e12*(tnear - 1n)
  let first_ps = 1e12*(tdiv1 - 1n)
  let first_periods = (tdiv1 - 1n)/period
  let grid_ps = 1e12*(tdiv2 - 1n)
  let grid_periods = (tdiv2 - 1n)/period
  let spacing = (tdiv3 - tdiv2)/period
  let delay = 1e12*(tdiv2 - tlast)
  let edges = (tlast - tnear)/period
  echo "case release_after_clk_ps=$&release clk_ps=$&clk_ps first_ps=$&first_ps first_periods=$&first_periods grid_ps=$&grid_ps grid_periods=$&grid_periods spacing_periods=$&spacing clk_to_div_ps=$&delay grid_clk_periods=$&edges"
  let k = k + 1
end
echo "failed_measures = $failed"
echo "cases_run = $&k"
.endc
.end
