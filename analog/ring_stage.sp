.subckt ring_stage vdd vss inp inn subp subn outp outn tail_main tail_sub

* MAIN PAIR
Nmain1 outn inp tail_main vss nmos_slvt l=40n nfin=96 $ 96 fins: 1.4 mV offset sigma for quadrature, slvt for tail headroom at 0.665 V
Nmain2 outp inn tail_main vss nmos_slvt l=40n nfin=96 $ matched to Nmain1

* SUB-FEEDBACK PAIR
Nsub1 outn subp tail_sub vss nmos_slvt l=40n nfin=96 $ equal to the main pair so both loops see the same gate load
Nsub2 outp subn tail_sub vss nmos_slvt l=40n nfin=96 $ matched to Nsub1

* SHARED LOADS
Nload1 outp outp vdd vdd pmos_slvt l=40n nfin=48 $ diode load: swing and speed follow the tail current, common mode near 0.5 V
Nload2 outn outn vdd vdd pmos_slvt l=40n nfin=48 $ matched to Nload1
Ncross1 outp outn vdd vdd pmos_slvt l=40n nfin=34 $ 0.7 of the diode: raises gain and swing to 0.25 V without latching
Ncross2 outn outp vdd vdd pmos_slvt l=40n nfin=34 $ matched to Ncross1

.ends ring_stage
