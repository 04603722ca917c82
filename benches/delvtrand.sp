delvtrand: threshold shift of one device in the ASAP7 model
* Two equal devices of each polarity, one with delvtrand = 30 mV. The gate voltage at 100 nA a fin
* gives the shift, which must be 30 mV for the mismatch bench's draws to mean what they say.
vsup vdd 0 {vdd}
vg g 0 0
egate gp 0 vdd g 1
vdn0 dn0 0 50m
vdn1 dn1 0 50m
vdp0 dp0 0 {vdd - 50m}
vdp1 dp1 0 {vdd - 50m}
Nn0 dn0 g 0 0 nmos_lvt l=20n nfin=2
Nn1 dn1 g 0 0 nmos_lvt l=20n nfin=2 delvtrand=30m
Np0 dp0 gp vdd vdd pmos_lvt l=20n nfin=2
Np1 dp1 gp vdd vdd pmos_lvt l=20n nfin=2 delvtrand=30m

.control
set num_threads=1
dc vg 0 0.6 0.2m
meas dc vn0 when i(vdn0)=-200n
meas dc vn1 when i(vdn1)=-200n
meas dc vp0 when i(vdp0)=200n
meas dc vp1 when i(vdp1)=200n
let dvt_n_mv = 1000*(vn0 - vn1)
let dvt_p_mv = 1000*(vp0 - vp1)
echo dvt_n_mv = $&dvt_n_mv
echo dvt_p_mv = $&dvt_p_mv
.endc
.end
