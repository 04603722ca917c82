divider: ratio for N = 14 to 19, first edge after reset, clk to div delay
.param fclk=4.75e9 nsel=14
.param trelease = {floor(1n*fclk)/fclk}
.param ftop = {vdd > 0.72 ? 8e9 : (vdd > 0.68 ? 6.5e9 : 5.5e9)}
vdd vdd 0 {vdd}
vsup vdd vddd 0
vftop ftop_level 0 {ftop*1e-10}

* CLOCK
* a full-swing sine squared by a kit inverter stands in for the d2c_buffer output stage
vck ck_src 0 sin({vdd/2} {vdd/2} {fclk} 0 0 -90)
xckdrv 0 vdd ck_src clk INVx4_ASAP7_75t_R
cphase clk 0 {2f*wire}

* CODE AND RESET DRIVERS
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
* release on a clk falling edge, half a period from the counted rising edges
vrst rst_n 0 pwl(0 0 {trelease-10p} 0 {trelease+10p} {vdd})
xdr 0 vdd rst_n div_rst INVx1_ASAP7_75t_R

xdut vddd 0 clk divn4 divn3 divn2 divn1 divn0 div_rst div divider

* NEXT STAGE
* stands in for the dz_pfd div input until that block is settled
xload 0 vdd div div_n INVx2_ASAP7_75t_R

.options method=trap
.control
set num_threads=1
set worst = 0
compose cases values 14 1 15 1 16 1 17 1 18 1 19 1 14 2 16 3
let ncase = length(cases)/2
let ftop = 1e10*@vftop[dc]
let k = 0
while k < ncase
  let nnow = cases[2*k]
  let fsel = cases[2*k+1]
  let fnow = 4.75e9
  if fsel = 2
    let fnow = ftop
  end
  if fsel = 3
    let fnow = 4e9
  end
  alterparam nsel = $&nnow
  alterparam fclk = $&fnow
  reset
  let tstop = 1.1n + (2*nnow + 4)/fnow
  * The divider's operating point does not converge at -40 C, so every run starts from zero
  * under div_rst, which clears whatever state the start leaves.
  tran 1p $&tstop 0 1p uic

  let half = v(vdd)[0]/2
  meas tran trst when v(div_rst)=half fall=1
  meas tran tdiv1 when v(div)=half rise=1 td=$&trst
  meas tran tdiv2 when v(div)=half rise=2 td=$&trst
  let ratio = (tdiv2 - tdiv1)*fnow
  let edges = 0
  let tlast = 0
  let j = 1
  while j < 4
    meas tran tedge when v(clk)=half rise=$&j td=$&trst
    if tedge < tdiv1
      let edges = edges + 1
      let tlast = tedge
    end
    let j = j + 1
  end
  let delay = 1e12*(tdiv1 - tlast)
  echo "case n=$&nnow f=$&fnow ratio=$&ratio first_edge=$&edges delay_ps=$&delay"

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
    set first_edge = "$&edges"
    set clk_to_div = "$&delay"
    let pw = v(vdd)*i(vsup)
    meas tran pavg avg pw from=$&tdiv1 to=$&tdiv2
    let puw = 1e6*pavg
    set power = "$&puw"
  end
  let k = k + 1
end

echo "ratio_err_max = $worst"
echo "ratio_top_n14 = $ratio_top"
echo "first_edge_clk = $first_edge"
echo "clk_to_div_ps = $clk_to_div"
echo "power_uw = $power"
.endc
.end
