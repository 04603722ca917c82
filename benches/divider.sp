divider: ratio for N = 14 to 19, div edges after the releasing reference edge, clk to div delay
.param fclk=4.75e9 nsel=14 offset=0
.param tref=1n
.param ftop = {vdd > 0.72 ? 8e9 : (vdd > 0.68 ? 6.5e9 : 5.5e9)}
vdd vdd 0 {vdd}
vsup vdd vddd 0
vftop ftop_level 0 {ftop*1e-10}

* CLOCK
* A full-swing sine squared by a kit inverter stands in for the d2c_buffer output stage. The sine
* falls through mid-supply at tedge, so clk rises there plus the inverter's delay, which puts a clk
* rising edge within a few ps of div_rst's release at offset 0. In lock the releasing reference
* edge puts the release within about 25 ps of a ck0 rising edge, so offset 0 is the loop's case.
.param tedge = {tref + 5p + offset}
.param cycles = {fclk*tedge - floor(fclk*tedge)}
vck ck_src 0 sin({vdd/2} {vdd/2} {fclk} 0 0 {180 - 360*cycles})
xckdrv 0 vdd ck_src clk INVx4_ASAP7_75t_R
cphase clk 0 {2f*wire}

* CODE DRIVERS
vb4 b4_n 0 {vdd*(1-(floor(nsel/16)))}
vb3 b3_n 0 {vdd*(1-(floor(nsel/8)-2*floor(nsel/16)))}
vb2 b2_n 0 {vdd*(1-(floor(nsel/4)-2*floor(nsel/8)))}
vb1 b1_n 0 {vdd*(1-(floor(nsel/2)-2*floor(nsel/4)))}
vb0 b0_n 0 {vdd*(1-(nsel-2*floor(nsel/2)))}
xd4 0 vdd b4_n divn4 INVxp33_ASAP7_75t_R
xd3 0 vdd b3_n divn3 INVxp33_ASAP7_75t_R
xd2 0 vdd b2_n divn2 INVxp33_ASAP7_75t_R
xd1 0 vdd b1_n divn1 INVxp33_ASAP7_75t_R
xd0 0 vdd b0_n divn0 INVxp33_ASAP7_75t_R

* RESET
* released by the logic 10 ps after the reference edge at tref, with a 10 ps edge into the kit
* inverter that drives the pin, as in the loop bench
vrst rst_n 0 pwl(0 0 {tref+10p} 0 {tref+20p} {vdd})
xdr 0 vdd rst_n div_rst INVxp67_ASAP7_75t_R

xdut vddd 0 clk divn4 divn3 divn2 divn1 divn0 div_rst div divider

* NEXT STAGE
* stands in for the dz_pfd div input until that block is settled
xload 0 vdd div div_n INVx2_ASAP7_75t_R

.options method=trap
.control
set num_threads=1
set worst = 0
set index_low = 99
set index_high = -99
set failed = 0
* N, clock (1 at 4.75 GHz, 2 at the corner's top, 3 at 4 GHz), clk edge after the release plus
* 100 ps (a list entry cannot start with a minus sign, which would subtract it from the one before)
compose cases values 14 1 100 15 1 100 16 1 100 17 1 100 18 1 100 19 1 100 14 2 100 16 3 100 16 3 25 16 3 60 16 3 140 16 3 175
let ncase = length(cases)/3
let ftop = 1e10*@vftop[dc]
let k = 0
while k < ncase
  let nnow = cases[3*k]
  let fsel = cases[3*k+1]
  let shift = 1e-12*(cases[3*k+2] - 100)
  let fnow = 4.75e9
  if fsel = 2
    let fnow = ftop
  end
  if fsel = 3
    let fnow = 4e9
  end
  alterparam nsel = $&nnow
  alterparam fclk = $&fnow
  alterparam offset = $&shift
  reset
  let tstop = 1.2n + (2*nnow + 2)/fnow
  * The divider's operating point does not converge at -40 C, so every run starts from zero
  * under div_rst, which clears whatever state the start leaves.
  tran 1p $&tstop 0 1p uic

  * A failed meas keeps the value before it, so each is cleared first and counted if still clear.
  let half = v(vdd)[0]/2
  let period = 1/fnow
  let trst = 0
  let tdiv1 = 0
  let tdiv2 = 0
  let tdiv3 = 0
  let tnear = 0
  let tlast = 0
  meas tran trst when v(div_rst)=half fall=1
  meas tran tdiv1 when v(div)=half rise=1 td=$&trst
  meas tran tdiv2 when v(div)=half rise=2 td=$&trst
  meas tran tdiv3 when v(div)=half rise=3 td=$&trst
  let ratio = (tdiv3 - tdiv2)*fnow

  * The first div edge follows the release itself. The clk edge nearest the release, and the one
  * that the second div edge follows: edge counts, modulo N, the clk edges from the first to the
  * second, so 0 means div keeps the grid of the edge nearest the release, as if that edge had been
  * counted.
  let from = trst - period/2
  meas tran tnear when v(clk)=half rise=1 td=$&from
  let from = tdiv2 - period
  meas tran tlast when v(clk)=half rise=1 td=$&from
  if trst*tdiv1*tdiv2*tdiv3*tnear*tlast = 0
    let failed = $failed + 1
    set failed = "$&failed"
  end
  let delay = 1e12*(tdiv2 - tlast)
  let edges = floor((tlast - tnear)*fnow + 0.5)
  let edge = edges - nnow*floor(edges/nnow + 0.5)
  let release = 1e12*(trst - tnear)
  * from the reference edge at tref
  let first_ps = 1e12*(tdiv1 - 1n)
  let first_periods = (tdiv1 - 1n)*fnow
  let grid_ps = 1e12*(tdiv2 - 1n)
  let grid_periods = (tdiv2 - 1n)*fnow
  echo "case n=$&nnow f=$&fnow release_after_clk_ps=$&release ratio=$&ratio edge=$&edge first_ps=$&first_ps first_periods=$&first_periods grid_ps=$&grid_ps grid_periods=$&grid_periods delay_ps=$&delay"
  if edge < $index_low
    set index_low = "$&edge"
  end
  if edge > $index_high
    set index_high = "$&edge"
  end

  if fsel = 1
    echo "ratio_n$&nnow = $&ratio"
    let err = abs(ratio - nnow)
    if err > $worst
      set worst = "$&err"
    end
  end
  if fsel = 2
    set ratio_top = "$&ratio"
  end
  if fsel = 3
    if shift = 0
      set first_edge_ps = "$&first_ps"
      set first_edge_periods = "$&first_periods"
      set grid_edge_ps = "$&grid_ps"
      set grid_edge_periods = "$&grid_periods"
      set first_release = "$&release"
      set clk_to_div = "$&delay"
      let pw = v(vdd)*i(vsup)
      meas tran pavg avg pw from=$&tdiv2 to=$&tdiv3
      let puw = 1e6*pavg
      set power = "$&puw"
    end
  end
  let k = k + 1
end

echo "failed_measures = $failed"
echo "ratio_err_max = $worst"
echo "ratio_top_n14 = $ratio_top"
echo "first_edge_index_min = $index_low"
echo "first_edge_index_max = $index_high"
echo "release_after_clk_ps = $first_release"
echo "div_first_ps = $first_edge_ps"
echo "div_first_periods = $first_edge_periods"
echo "div_grid_ps = $grid_edge_ps"
echo "div_grid_periods = $grid_edge_periods"
echo "clk_to_div_ps = $clk_to_div"
echo "power_uw = $power"
.endc
.end
