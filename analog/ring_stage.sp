.subckt ring_stage vdd vss inp inn subp subn outp outn tail_main tail_sub

* Every device and the tail currents are ten times the first cut (k = 10), which keeps the
* frequency and swing and divides each offset's share of the spacing by sqrt(10) = 3.2.

* MAIN PAIR
Nmain1 outn inp tail_main vss nmos_slvt l=40n nfin=1280 $ 10 mV x sqrt(2/1280) = 0.40 mV offset sigma, slvt for tail headroom at 0.665 V
Nmain2 outp inn tail_main vss nmos_slvt l=40n nfin=1280 $ matched to Nmain1

* SUB-FEEDBACK PAIR
Nsub1 outn subp tail_sub vss nmos_slvt l=40n nfin=1280 $ equal to the main pair so both loops see the same gate load
Nsub2 outp subn tail_sub vss nmos_slvt l=40n nfin=1280 $ matched to Nsub1

* SHARED LOADS
Nload1 outp outp vdd vdd pmos_slvt l=40n nfin=160 $ diode load at 7.5 times the first cut's density: swing near 0.27 V at ss, 1.1 mV sigma
Nload2 outn outn vdd vdd pmos_slvt l=40n nfin=160 $ matched to Nload1
Ncross1 outp outn vdd vdd pmos_slvt l=40n nfin=128 $ 0.8 of the diode: more gain and swing than 0.7, still short of latching
Ncross2 outn outp vdd vdd pmos_slvt l=40n nfin=128 $ matched to Ncross1

.ends ring_stage
