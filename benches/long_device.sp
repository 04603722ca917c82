long_device: 500 nm ring tail mirror device against 24 kit gates in series
* A 20-fin slice of Ntail_bias in ring_vco at its 1.0 uA a fin (20 uA), drawn as one l=500n device
* and as 24 l=20n gates in series with their gates tied. Gate 1 of a stack sits at the source.

* DIODE SWEEP
vg g 0 0
vil g dl 0
vis g ds 0
Nld dl g 0 0 nmos_lvt l=500n nfin=20
Nsd24 ds g sd23 0 nmos_lvt l=20n nfin=20
Nsd23 sd23 g sd22 0 nmos_lvt l=20n nfin=20
Nsd22 sd22 g sd21 0 nmos_lvt l=20n nfin=20
Nsd21 sd21 g sd20 0 nmos_lvt l=20n nfin=20
Nsd20 sd20 g sd19 0 nmos_lvt l=20n nfin=20
Nsd19 sd19 g sd18 0 nmos_lvt l=20n nfin=20
Nsd18 sd18 g sd17 0 nmos_lvt l=20n nfin=20
Nsd17 sd17 g sd16 0 nmos_lvt l=20n nfin=20
Nsd16 sd16 g sd15 0 nmos_lvt l=20n nfin=20
Nsd15 sd15 g sd14 0 nmos_lvt l=20n nfin=20
Nsd14 sd14 g sd13 0 nmos_lvt l=20n nfin=20
Nsd13 sd13 g sd12 0 nmos_lvt l=20n nfin=20
Nsd12 sd12 g sd11 0 nmos_lvt l=20n nfin=20
Nsd11 sd11 g sd10 0 nmos_lvt l=20n nfin=20
Nsd10 sd10 g sd9 0 nmos_lvt l=20n nfin=20
Nsd9 sd9 g sd8 0 nmos_lvt l=20n nfin=20
Nsd8 sd8 g sd7 0 nmos_lvt l=20n nfin=20
Nsd7 sd7 g sd6 0 nmos_lvt l=20n nfin=20
Nsd6 sd6 g sd5 0 nmos_lvt l=20n nfin=20
Nsd5 sd5 g sd4 0 nmos_lvt l=20n nfin=20
Nsd4 sd4 g sd3 0 nmos_lvt l=20n nfin=20
Nsd3 sd3 g sd2 0 nmos_lvt l=20n nfin=20
Nsd2 sd2 g sd1 0 nmos_lvt l=20n nfin=20
Nsd1 sd1 g 0 0 nmos_lvt l=20n nfin=20

* FIXED DRAIN
vgfl gfl 0 0.3
vdfl dfl 0 0.3
vgfs gfs 0 0.3
vdfs dfs 0 0.3
Nlf dfl gfl 0 0 nmos_lvt l=500n nfin=20
Nsf24 dfs gfs sf23 0 nmos_lvt l=20n nfin=20
Nsf23 sf23 gfs sf22 0 nmos_lvt l=20n nfin=20
Nsf22 sf22 gfs sf21 0 nmos_lvt l=20n nfin=20
Nsf21 sf21 gfs sf20 0 nmos_lvt l=20n nfin=20
Nsf20 sf20 gfs sf19 0 nmos_lvt l=20n nfin=20
Nsf19 sf19 gfs sf18 0 nmos_lvt l=20n nfin=20
Nsf18 sf18 gfs sf17 0 nmos_lvt l=20n nfin=20
Nsf17 sf17 gfs sf16 0 nmos_lvt l=20n nfin=20
Nsf16 sf16 gfs sf15 0 nmos_lvt l=20n nfin=20
Nsf15 sf15 gfs sf14 0 nmos_lvt l=20n nfin=20
Nsf14 sf14 gfs sf13 0 nmos_lvt l=20n nfin=20
Nsf13 sf13 gfs sf12 0 nmos_lvt l=20n nfin=20
Nsf12 sf12 gfs sf11 0 nmos_lvt l=20n nfin=20
Nsf11 sf11 gfs sf10 0 nmos_lvt l=20n nfin=20
Nsf10 sf10 gfs sf9 0 nmos_lvt l=20n nfin=20
Nsf9 sf9 gfs sf8 0 nmos_lvt l=20n nfin=20
Nsf8 sf8 gfs sf7 0 nmos_lvt l=20n nfin=20
Nsf7 sf7 gfs sf6 0 nmos_lvt l=20n nfin=20
Nsf6 sf6 gfs sf5 0 nmos_lvt l=20n nfin=20
Nsf5 sf5 gfs sf4 0 nmos_lvt l=20n nfin=20
Nsf4 sf4 gfs sf3 0 nmos_lvt l=20n nfin=20
Nsf3 sf3 gfs sf2 0 nmos_lvt l=20n nfin=20
Nsf2 sf2 gfs sf1 0 nmos_lvt l=20n nfin=20
Nsf1 sf1 gfs 0 0 nmos_lvt l=20n nfin=20

* MIRRORS
iml 0 gml 20u
imr 0 gms 20u
vdml dml 0 0.2
vdms dms 0 0.2
Nlr gml gml 0 0 nmos_lvt l=500n nfin=20 delvtrand=0
Nlo dml gml 0 0 nmos_lvt l=500n nfin=20 delvtrand=0
.nodeset v(gml)=0.42 v(gms)=0.5
Nsr24 gms gms sr23 0 nmos_lvt l=20n nfin=20
Nsr23 sr23 gms sr22 0 nmos_lvt l=20n nfin=20
Nsr22 sr22 gms sr21 0 nmos_lvt l=20n nfin=20
Nsr21 sr21 gms sr20 0 nmos_lvt l=20n nfin=20
Nsr20 sr20 gms sr19 0 nmos_lvt l=20n nfin=20
Nsr19 sr19 gms sr18 0 nmos_lvt l=20n nfin=20
Nsr18 sr18 gms sr17 0 nmos_lvt l=20n nfin=20
Nsr17 sr17 gms sr16 0 nmos_lvt l=20n nfin=20
Nsr16 sr16 gms sr15 0 nmos_lvt l=20n nfin=20
Nsr15 sr15 gms sr14 0 nmos_lvt l=20n nfin=20
Nsr14 sr14 gms sr13 0 nmos_lvt l=20n nfin=20
Nsr13 sr13 gms sr12 0 nmos_lvt l=20n nfin=20
Nsr12 sr12 gms sr11 0 nmos_lvt l=20n nfin=20
Nsr11 sr11 gms sr10 0 nmos_lvt l=20n nfin=20
Nsr10 sr10 gms sr9 0 nmos_lvt l=20n nfin=20
Nsr9 sr9 gms sr8 0 nmos_lvt l=20n nfin=20
Nsr8 sr8 gms sr7 0 nmos_lvt l=20n nfin=20
Nsr7 sr7 gms sr6 0 nmos_lvt l=20n nfin=20
Nsr6 sr6 gms sr5 0 nmos_lvt l=20n nfin=20
Nsr5 sr5 gms sr4 0 nmos_lvt l=20n nfin=20
Nsr4 sr4 gms sr3 0 nmos_lvt l=20n nfin=20
Nsr3 sr3 gms sr2 0 nmos_lvt l=20n nfin=20
Nsr2 sr2 gms sr1 0 nmos_lvt l=20n nfin=20
Nsr1 sr1 gms 0 0 nmos_lvt l=20n nfin=20
Nso24 dms gms so23 0 nmos_lvt l=20n nfin=20
Nso23 so23 gms so22 0 nmos_lvt l=20n nfin=20
Nso22 so22 gms so21 0 nmos_lvt l=20n nfin=20
Nso21 so21 gms so20 0 nmos_lvt l=20n nfin=20
Nso20 so20 gms so19 0 nmos_lvt l=20n nfin=20
Nso19 so19 gms so18 0 nmos_lvt l=20n nfin=20
Nso18 so18 gms so17 0 nmos_lvt l=20n nfin=20
Nso17 so17 gms so16 0 nmos_lvt l=20n nfin=20
Nso16 so16 gms so15 0 nmos_lvt l=20n nfin=20
Nso15 so15 gms so14 0 nmos_lvt l=20n nfin=20
Nso14 so14 gms so13 0 nmos_lvt l=20n nfin=20
Nso13 so13 gms so12 0 nmos_lvt l=20n nfin=20
Nso12 so12 gms so11 0 nmos_lvt l=20n nfin=20
Nso11 so11 gms so10 0 nmos_lvt l=20n nfin=20
Nso10 so10 gms so9 0 nmos_lvt l=20n nfin=20
Nso9 so9 gms so8 0 nmos_lvt l=20n nfin=20
Nso8 so8 gms so7 0 nmos_lvt l=20n nfin=20
Nso7 so7 gms so6 0 nmos_lvt l=20n nfin=20
Nso6 so6 gms so5 0 nmos_lvt l=20n nfin=20
Nso5 so5 gms so4 0 nmos_lvt l=20n nfin=20
Nso4 so4 gms so3 0 nmos_lvt l=20n nfin=20
Nso3 so3 gms so2 0 nmos_lvt l=20n nfin=20
Nso2 so2 gms so1 0 nmos_lvt l=20n nfin=20
Nso1 so1 gms 0 0 nmos_lvt l=20n nfin=20

.csparam sigma_2fin = {vt_sigma_2fin}

.control
set num_threads=1

* results kept across analyses
setplot const
let sigma_gate = sigma_2fin*sqrt(2/20)
let i_up_long = 0
let i_up_stack = 0
let i0_long = 0
let i0_stack = 0
let ss_long = 0
let ss_stack = 0
let sum_stack_ref = 0
let sum_stack_out = 0

* same gate voltage, gate voltage at 20 uA
dc vg 0.05 0.7 0.25m
meas dc vg_long when i(vil)=20u
meas dc vg_stack when i(vis)=20u
meas dc i_stack_at_vg_long find i(vis) at=vg_long
let vg_long_mv = 1000*vg_long
let vg_stack_mv = 1000*vg_stack
let i_stack_at_vg_long_ua = 1e6*i_stack_at_vg_long
echo vg_long_mv = $&vg_long_mv
echo vg_stack_mv = $&vg_stack_mv
echo i_stack_at_vg_long_ua = $&i_stack_at_vg_long_ua
set vgl = "$&vg_long"
set vgs = "$&vg_stack"

* gm/ID at 20 uA, drain held at the diode voltage
alter vdfl dc = $vgl
alter vdfs dc = $vgs
alter vgfl dc = $vgl + 1m
alter vgfs dc = $vgs + 1m
op
let const.i_up_long = -i(vdfl)
let const.i_up_stack = -i(vdfs)
alter vgfl dc = $vgl - 1m
alter vgfs dc = $vgs - 1m
op
let gm_id_long = (const.i_up_long + i(vdfl))/2m/20u
let gm_id_stack = (const.i_up_stack + i(vdfs))/2m/20u
echo gm_id_long = $&gm_id_long
echo gm_id_stack = $&gm_id_stack

* 1:1 mirrors at 0.2 V
op
let const.i0_long = -i(vdml)
let const.i0_stack = -i(vdms)
let i_mirror_long_ua = 1e6*const.i0_long
let i_mirror_stack_ua = 1e6*const.i0_stack
let vg_mirror_long_mv = 1000*v(gml)
let vg_mirror_stack_mv = 1000*v(gms)
echo i_mirror_long_ua = $&i_mirror_long_ua
echo i_mirror_stack_ua = $&i_mirror_stack_ua
echo vg_mirror_long_mv = $&vg_mirror_long_mv
echo vg_mirror_stack_mv = $&vg_mirror_stack_mv

* +1 mV threshold shift on each gate in turn
foreach device nlr nlo
  alter $device delvtrand = 1m
  op
  let sensitivity = 100*(-i(vdml) - const.i0_long)/const.i0_long
  let const.ss_long = const.ss_long + sensitivity^2
  echo $device: $&sensitivity %/mV
  alter $device delvtrand = 0
end
foreach device nsr1 nsr2 nsr3 nsr4 nsr5 nsr6 nsr7 nsr8 nsr9 nsr10 nsr11 nsr12 nsr13 nsr14 nsr15 nsr16 nsr17 nsr18 nsr19 nsr20 nsr21 nsr22 nsr23 nsr24
  alter $device delvtrand = 1m
  op
  let sensitivity = 100*(-i(vdms) - const.i0_stack)/const.i0_stack
  let const.ss_stack = const.ss_stack + sensitivity^2
  let const.sum_stack_ref = const.sum_stack_ref + sensitivity
  echo $device: $&sensitivity %/mV
  alter $device delvtrand = 0
end
foreach device nso1 nso2 nso3 nso4 nso5 nso6 nso7 nso8 nso9 nso10 nso11 nso12 nso13 nso14 nso15 nso16 nso17 nso18 nso19 nso20 nso21 nso22 nso23 nso24
  alter $device delvtrand = 1m
  op
  let sensitivity = 100*(-i(vdms) - const.i0_stack)/const.i0_stack
  let const.ss_stack = const.ss_stack + sensitivity^2
  let const.sum_stack_out = const.sum_stack_out + sensitivity
  echo $device: $&sensitivity %/mV
  alter $device delvtrand = 0
end

* mirror current sigma
* The long device takes one draw of the 20-fin sigma, as the mismatch bench draws it, or one
* of vt_sigma_2fin*sqrt(2/480) for the gate area of 24 gates (the area line).
setplot const
let sigma_gate_mv = 1000*sigma_gate
let rss_long = sqrt(ss_long)
let rss_stack = sqrt(ss_stack)
let sigma_mirror_long_pct = rss_long*sigma_gate_mv
let sigma_mirror_long_area_pct = sigma_mirror_long_pct/sqrt(24)
let sigma_mirror_stack_pct = rss_stack*sigma_gate_mv
echo sigma_gate_mv = $&sigma_gate_mv
echo sens_rss_long_pct_mv = $&rss_long
echo sens_rss_stack_pct_mv = $&rss_stack
echo sens_sum_stack_ref_pct_mv = $&sum_stack_ref
echo sens_sum_stack_out_pct_mv = $&sum_stack_out
echo sigma_mirror_long_pct = $&sigma_mirror_long_pct
echo sigma_mirror_long_area_pct = $&sigma_mirror_long_area_pct
echo sigma_mirror_stack_pct = $&sigma_mirror_stack_pct
.endc
.end
