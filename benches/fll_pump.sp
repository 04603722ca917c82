fll_pump: source and sink current at both ends of the control window
.param upl=0 dnl=0 enl=1 vout=0.35
vdd vdd 0 {vdd}
vsup vdd vddp 0

* BIAS STAND-IN
* a PMOS mirror of an ideal 10 uA feeds ib in place of the bias block's ib_fll output
iref bref 0 10u
Nbr bref bref vdd vdd pmos_rvt l=40n nfin=10
Nbo ib bref vdd vdd pmos_rvt l=40n nfin=10

* CONTROL DRIVERS
vu up_n 0 {vdd*(1-upl)}
vd dn_n 0 {vdd*(1-dnl)}
ve en_n 0 {vdd*(1-enl)}
xu 0 vdd up_n up INVx1_ASAP7_75t_R
xd 0 vdd dn_n dn INVx1_ASAP7_75t_R
xe 0 vdd en_n fll_en INVx1_ASAP7_75t_R

xdut vddp 0 up dn fll_en ib iout fll_pump

* FILTER NODE
* held at a fixed voltage so the pump current reads straight off the source
vout iout 0 {vout}

* STANDBY OPERATING POINT
* With every input low, sink_mid and nand_mid float between off devices, and at -40 C the operating
* point needs them set and a shunt. The shunt puts a floor of about 12 pA on the currents read.
.options rshunt=1e11
.nodeset v(xdut.sink_mid)=0.1 v(xdut.nand_mid)=0.05

.control
set num_threads=1
* up dn enable vout
compose cases values 1 0 1 0.2  1 0 1 0.5  0 1 1 0.2  0 1 1 0.5  0 0 1 0.35  1 1 0 0.2  1 1 0 0.5  0 0 0 0.35
let ncase = length(cases)/4
let k = 0
set worst_off = 0
while k < ncase
  let a = cases[4*k]
  let b = cases[4*k+1]
  let c = cases[4*k+2]
  let d = cases[4*k+3]
  alterparam upl = $&a
  alterparam dnl = $&b
  alterparam enl = $&c
  alterparam vout = $&d
  let vtop = @vdd[dc] - 0.2
  if d > 0.4
    alterparam vout = $&vtop
  end
  reset
  op
  let iua = 1e6*i(vout)
  let isink = -iua
  let puw = 1e6*v(vdd)*i(vsup)
  echo "case up=$&a dn=$&b en=$&c vout=$&v(iout) source_ua=$&iua power_uw=$&puw"
  if k = 0
    set up_low = "$&iua"
  end
  if k = 1
    set up_high = "$&iua"
  end
  if k = 2
    set dn_low = "$&isink"
  end
  if k = 3
    set dn_high = "$&isink"
  end
  if k = 4
    set idle = "$&iua"
    set power = "$&puw"
  end
  if k = 7
    let standby_na = 1e3*iua
    set standby = "$&standby_na"
    set standby_power = "$&puw"
  end
  if k > 4
    let off = abs(iua)
    if off > $worst_off
      set worst_off = "$&off"
    end
  end
  let k = k + 1
end
echo "up_ua_low = $up_low"
echo "up_ua_high = $up_high"
echo "dn_ua_low = $dn_low"
echo "dn_ua_high = $dn_high"
echo "idle_ua = $idle"
echo "disabled_ua = $worst_off"
echo "power_uw = $power"
echo "standby_source_na = $standby"
echo "standby_power_uw = $standby_power"
.endc
.end
