dz_pfd: dead zone and window thresholds around the reference delay copy
vdd vdd 0 {vdd}
vsup vdd vddp 0

* EDGES
* One comparison every 1.5 ns, with div placed at ref + 106 ps + err. The bench period is
* shorter than the 4 ns reference to save run time; every delay in the block is well inside it.
vref ref_src 0 pwl(0 0 990p 0 1010p {vdd} 1690p {vdd} 1710p 0 2490p 0 2510p {vdd} 3190p {vdd} 
+ 3210p 0 3990p 0 4010p {vdd} 4690p {vdd} 4710p 0 5490p 0 5510p {vdd} 6190p {vdd} 6210p 0 
+ 6990p 0 7010p {vdd} 7690p {vdd} 7710p 0 8490p 0 8510p {vdd} 9190p {vdd} 9210p 0 9990p 0 
+ 10010p {vdd} 10690p {vdd} 10710p 0 11490p 0 11510p {vdd} 12190p {vdd} 12210p 0 12990p 0 
+ 13010p {vdd} 13690p {vdd} 13710p 0 14490p 0 14510p {vdd} 15190p {vdd} 15210p 0 15990p 0 
+ 16010p {vdd} 16690p {vdd} 16710p 0 17490p 0 17510p {vdd} 18190p {vdd} 18210p 0 18990p 0 
+ 19010p {vdd} 19690p {vdd} 19710p 0 20490p 0 20510p {vdd} 21190p {vdd} 21210p 0 21990p 0 
+ 22010p {vdd} 22690p {vdd} 22710p 0 23490p 0 23510p {vdd} 24190p {vdd} 24210p 0 24990p 0 
+ 25010p {vdd} 25690p {vdd} 25710p 0 26490p 0 26510p {vdd} 27190p {vdd} 27210p 0 27990p 0 
+ 28010p {vdd} 28690p {vdd} 28710p 0 29490p 0 29510p {vdd} 30190p {vdd} 30210p 0 30990p 0 
+ 31010p {vdd} 31690p {vdd} 31710p 0 32490p 0 32510p {vdd} 33190p {vdd} 33210p 0 33990p 0 
+ 34010p {vdd} 34690p {vdd} 34710p 0 35490p 0 35510p {vdd} 36190p {vdd} 36210p 0 36990p 0 
+ 37010p {vdd} 37690p {vdd} 37710p 0 38490p 0 38510p {vdd} 39190p {vdd} 39210p 0 39990p 0 
+ 40010p {vdd} 40690p {vdd} 40710p 0 41490p 0 41510p {vdd} 42190p {vdd} 42210p 0 42990p 0 
+ 43010p {vdd} 43690p {vdd} 43710p 0 44490p 0 44510p {vdd} 45190p {vdd} 45210p 0)
vdiv div_src 0 pwl(0 0 1246p 0 1266p {vdd} 1946p {vdd} 1966p 0 2846p 0 2866p {vdd} 3546p {vdd} 
+ 3566p 0 3946p 0 3966p {vdd} 4646p {vdd} 4666p 0 5346p 0 5366p {vdd} 6046p {vdd} 6066p 0 
+ 7186p 0 7206p {vdd} 7886p {vdd} 7906p 0 8506p 0 8526p {vdd} 9206p {vdd} 9226p 0 10206p 0 
+ 10226p {vdd} 10906p {vdd} 10926p 0 11486p 0 11506p {vdd} 12186p {vdd} 12206p 0 13226p 0 
+ 13246p {vdd} 13926p {vdd} 13946p 0 14466p 0 14486p {vdd} 15166p {vdd} 15186p 0 16246p 0 
+ 16266p {vdd} 16946p {vdd} 16966p 0 17446p 0 17466p {vdd} 18146p {vdd} 18166p 0 19266p 0 
+ 19286p {vdd} 19966p {vdd} 19986p 0 20426p 0 20446p {vdd} 21126p {vdd} 21146p 0 22296p 0 
+ 22316p {vdd} 22996p {vdd} 23016p 0 23396p 0 23416p {vdd} 24096p {vdd} 24116p 0 25326p 0 
+ 25346p {vdd} 26026p {vdd} 26046p 0 26366p 0 26386p {vdd} 27066p {vdd} 27086p 0 28476p 0 
+ 28496p {vdd} 29176p {vdd} 29196p 0 29216p 0 29236p {vdd} 29916p {vdd} 29936p 0 31506p 0 
+ 31526p {vdd} 32206p {vdd} 32226p 0 32186p 0 32206p {vdd} 32886p {vdd} 32906p 0 34536p 0 
+ 34556p {vdd} 35236p {vdd} 35256p 0 35156p 0 35176p {vdd} 35856p {vdd} 35876p 0 37566p 0 
+ 37586p {vdd} 38266p {vdd} 38286p 0 38126p 0 38146p {vdd} 38826p {vdd} 38846p 0 40596p 0 
+ 40616p {vdd} 41296p {vdd} 41316p 0 41096p 0 41116p {vdd} 41796p {vdd} 41816p 0 43626p 0 
+ 43646p {vdd} 44326p {vdd} 44346p 0 44066p 0 44086p {vdd} 44766p {vdd} 44786p 0)
rref ref_src ref 200
rdiv div_src div 200
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
xrst 0 vdd rst_src rst_n INVx1_ASAP7_75t_R
xrsb 0 vdd rst_n rst INVx1_ASAP7_75t_R

xdut vddp 0 ref div rst up dn outside outside_wide dz_pfd

* NEXT STAGE
* fll_pump on up and dn, with a PMOS mirror of an ideal 10 uA in place of the bias block
iref bref 0 10u
Nbr bref bref vdd vdd pmos_rvt l=40n nfin=10
Nbo ib bref vdd vdd pmos_rvt l=40n nfin=10
ven fll_en_n 0 0
xen 0 vdd fll_en_n fll_en INVx1_ASAP7_75t_R
xpump vdd 0 up dn fll_en ib vfilt fll_pump
vfilt vfilt 0 {vdd/2}
xol 0 vdd outside outside_l INVx1_ASAP7_75t_R
xwl 0 vdd outside_wide wide_l INVx1_ASAP7_75t_R

.options method=trap
.control
set num_threads=1
* start from zero under rst, as the flip-flops give the operating point no unique answer
tran 1p 46.2n 0 2p uic
compose errs values 150 250 (-150) (-250) 90 (-90) 110 (-110) 130 (-130) 150 (-150) 170 (-170) 200 (-200) 230 (-230) 380 (-380) 410 (-410) 440 (-440) 470 (-470) 500 (-500) 530 (-530)
let ncmp = length(errs)
let vhalf = v(vdd)[0]/2
let width = vector(ncmp)
let flag = vector(ncmp)
let flagw = vector(ncmp)
let k = 0
while k < ncmp
  let tstart = 1.0n + k*1.5n - 0.6n
  let tend = tstart + 1.45n
  meas tran uparea integ v(up) from=$&tstart to=$&tend
  meas tran dnarea integ v(dn) from=$&tstart to=$&tend
  meas tran oflag find v(outside) at=$&tend
  meas tran wflag find v(outside_wide) at=$&tend
  let wk = 1e12*(uparea - dnarea)/v(vdd)[0]
  let fk = oflag/v(vdd)[0]
  let gk = wflag/v(vdd)[0]
  let ek = errs[k]
  let width[k] = wk
  let flag[k] = fk
  let flagw[k] = gk
  echo "compare $&k err_ps=$&ek up_minus_dn_ps=$&wk outside=$&fk outside_wide=$&gk"
  let k = k + 1
end

* dead zone from the pump pulse widths at 150 and 250 ps each side
let slope_up = (width[1] - width[0])/100
let slope_dn = (width[3] - width[2])/100
let dz_up = 150 - width[0]/slope_up
let dz_dn = 150 - width[2]/slope_dn
let dead_zone_ps = (dz_up + dz_dn)/2
let centre_ps = 106 + (dz_up - dz_dn)/2
echo "dead_zone_late_ps = $&dz_up"
echo "dead_zone_early_ps = $&dz_dn"
echo "dead_zone_ps = $&dead_zone_ps"
echo "centre_ps = $&centre_ps"
echo "gain_up = $&slope_up"
echo "gain_dn = $&slope_dn"

* window flags: smallest error magnitude that sets each flag, per side
let near_late = 999
let near_early = 999
let far_late = 999
let far_early = 999
let k = 4
while k < ncmp
  let e = errs[k]
  if flag[k] > 0.5
    if e > 0
      if e < near_late
        let near_late = e
      end
    else
      if -e < near_early
        let near_early = -e
      end
    end
  end
  if flagw[k] > 0.5
    if e > 0
      if e < far_late
        let far_late = e
      end
    else
      if -e < far_early
        let far_early = -e
      end
    end
  end
  let k = k + 1
end
echo "outside_late_ps = $&near_late"
echo "outside_early_ps = $&near_early"
echo "outside_wide_late_ps = $&far_late"
echo "outside_wide_early_ps = $&far_early"

let pw = v(vdd)*i(vsup)
meas tran pavg avg pw from=1.0n to=46.0n
let power_uw = 1e6*pavg*0.25/(1/1.5)
echo "power_uw = $&power_uw"
.endc
.end
