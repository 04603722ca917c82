Reference table for the wrdata reader
vdd vdd 0 {vdd}

* CLOCK INTO RC
Vref ref 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
R1 ref out {1k*r_spread}
C1 out 0 {1p*c_spread}

* SUPPLY LOAD
* 7k draws 100 uA at tt, so i(vdd) reads -1e-4 for 0.07 mW delivered.
R2 vdd 0 7k

.options method=trap
.tran 5p 6n

.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_rc.txt v(ref) v(out) i(vdd)
meas tran out_rise when v(out)=0.35 rise=1
meas tran out_fall when v(out)=0.35 fall=1
.endc
.end
