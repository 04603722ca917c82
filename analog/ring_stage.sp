.subckt ring_stage vdd vss inp inn subp subn outp outn tail_main tail_sub

* The pairs and tail currents are fifteen times the first cut (k = 15), which keeps the frequency
* and divides each offset's share of the spacing by sqrt(15) = 3.9. The loads are five times,
* at three times the first cut's current density, for a larger swing.

* MAIN PAIR
Nmain1 outn inp tail_main vss nmos_slvt l=40n nfin=1920 $ 10 mV x sqrt(2/1920) = 0.32 mV offset sigma, slvt for tail headroom at 0.665 V, 2 gates in series
Nmain2 outp inn tail_main vss nmos_slvt l=40n nfin=1920 $ matched to Nmain1, 2 gates in series

* SUB-FEEDBACK PAIR
Nsub1 outn subp tail_sub vss nmos_slvt l=40n nfin=1920 $ equal to the main pair so both loops see the same gate load, 2 gates in series
Nsub2 outp subn tail_sub vss nmos_slvt l=40n nfin=1920 $ matched to Nsub1, 2 gates in series

* SHARED LOADS
Nload1 outp outp vdd vdd pmos_slvt l=40n nfin=240 $ diode load: swing near 0.24 V at ss, 0.91 mV sigma, 2 gates in series
Nload2 outn outn vdd vdd pmos_slvt l=40n nfin=240 $ matched to Nload1, 2 gates in series
Ncross1 outp outn vdd vdd pmos_slvt l=40n nfin=192 $ 0.8 of the diode: more gain and swing than 0.7, still short of latching, 2 gates in series
Ncross2 outn outp vdd vdd pmos_slvt l=40n nfin=192 $ matched to Ncross1, 2 gates in series

.ends ring_stage
