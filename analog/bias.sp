.subckt bias vdd vss ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf

* BETA MULTIPLIER
* The core runs close to weak inversion, where I = n*UT*ln(4)/R. A consumer's diode then has
* gm = I/(n*UT) = ln(4)/R, so every Gm built from these currents tracks 1/R and Gm*R of the
* loop stays fixed over the resistor spread.
Ncore1 core_n core_n vss vss nmos_lvt l=40n nfin=4 $ 2 gates in series
Ncore2 core_p core_n core_r vss nmos_lvt l=40n nfin=16 $ K = 4, 2 gates in series
Rcore core_r vss {6.2k*r_spread}
Npcore1 core_n core_p vdd vdd pmos_lvt l=40n nfin=4 $ 2 gates in series
Npcore2 core_p core_p vdd vdd pmos_lvt l=40n nfin=4 $ 10 uA, 2.5 uA per fin, 2 gates in series

* START-UP
* A trickle of about 0.2 uA into the NMOS diode removes the zero-current state. A switched start-up
* left a high-impedance gate that stopped the operating point of the loaded ring from converging.
Rstart vdd core_n {2meg*r_spread}

* DECOUPLING
* Load steps in the consumers would otherwise kick the mirror gates.
Cdecouple_n core_n vss {200f*c_spread}
Cdecouple_p core_p vdd {200f*c_spread}

* CURRENT OUTPUTS
Nout_samp0 ib_samp0 core_p vdd vdd pmos_lvt l=40n nfin=4 $ 2 gates in series
Nout_samp1 ib_samp1 core_p vdd vdd pmos_lvt l=40n nfin=4 $ 2 gates in series
Nout_samp2 ib_samp2 core_p vdd vdd pmos_lvt l=40n nfin=4 $ 2 gates in series
Nout_samp3 ib_samp3 core_p vdd vdd pmos_lvt l=40n nfin=4 $ 2 gates in series
Nout_pump ib_pump core_p vdd vdd pmos_lvt l=40n nfin=4 $ 2 gates in series
Nout_fll ib_fll core_p vdd vdd pmos_lvt l=40n nfin=4 $ 2 gates in series

* BUFFER TAIL GATE
* One gate voltage for the eight d2c_buffer tails, which mirror this diode 8:1.
Nout_buf vbn_buf core_p vdd vdd pmos_lvt l=40n nfin=6 $ 15 uA, about 110 uA in each buffer tail, 2 gates in series
Nbuf_diode vbn_buf vbn_buf vss vss nmos_lvt l=40n nfin=2 $ same device and density as the tails, 2 gates in series
Cdecouple_buf vbn_buf vss {200f*c_spread} $ holds the gate against tail-node kicks at twice the ring frequency

* RING BETA MULTIPLIER
* The ring has a core of its own, which feeds the ring's reference below. Its mismatch now
* reaches the ring current only through that reference's VGS, at 0.1 to 0.2% per sigma.
Nring_core1 ring_core_n ring_core_n vss vss nmos_lvt l=40n nfin=256 $ 0.5 uA per fin, 0.88 mV sigma, 2 gates in series
Nring_core2 ring_core_p ring_core_n ring_core_r vss nmos_lvt l=40n nfin=2048 $ K = 8, 0.31 mV sigma, 2 gates in series
Rring_core ring_core_r vss {500*r_spread}
Nring_pcore1 ring_core_n ring_core_p vdd vdd pmos_lvt l=1u nfin=512 $ 128 uA, 0.25 uA per fin, gm/ID near 11 /V, 48 gates in series
Nring_pcore2 ring_core_p ring_core_p vdd vdd pmos_lvt l=1u nfin=512 $ 48 gates in series
Rring_start vdd ring_core_n {2meg*r_spread} $ start-up trickle, as in the shared core

* RING REFERENCE
* The ring current is VGS/R, which falls hot, because the ring runs faster hot at a fixed current
* and a current that rises hot moved its bands by 0.37%/K (doc/notes/ring-range-over-temperature.md).
* Nring_ref's VGS sits across Rring_ref, held there by the follower, so the current still goes as
* 1/R with the resistor spread, as the other blocks' currents do. Every tail shares this current's
* noise, so the branch and the ring's input mirror run four times the current the bands need, which
* quarters their share of the ring's noise power.
Nring_feed ring_ref_d ring_core_p vdd vdd pmos_lvt l=1u nfin=128 $ 32 uA from the ring core, 48 gates in series
Nring_ref ring_ref_d ring_ref_g vss vss nmos_lvt l=40n nfin=256 $ 0.88 mV sigma on a VGS near 0.2 V, 0.4% of the ring current, 2 gates in series
Rring_ref ring_ref_g vss {675*r_spread} $ band 0 below 3.5 GHz at ff and 125 C, band 31 above 4.75 GHz at ss
Nring_follow ring_ref_p ring_ref_d ring_ref_g vss nmos_slvt l=40n nfin=256 $ slvt for drain headroom at ss and -40 C, 2 gates in series
Nring_ref_p ring_ref_p ring_ref_p vdd vdd pmos_slvt l=1u nfin=2048 $ slvt leaves the follower 0.1 V at ss and -40 C, 48 gates in series
Cring_ref_d ring_ref_d vss {100f*c_spread} $ dominant pole of the reference's loop
Nout_ring ib_ring ring_ref_p vdd vdd pmos_slvt l=1u nfin=2048 $ 218 to 422 uA over the corners, 48 gates in series

* MID-SUPPLY REFERENCE
* Kept at 5 kohm so the preset of the 10 pF filter settles in well under 1 us.
Rmid_top vdd vmid {10k*r_spread}
Rmid_bot vmid vss {10k*r_spread}

* WIRE LOADS
Cw_core_n core_n vss {0.15f*wire}
Cw_core_p core_p vss {0.15f*wire}
Cw_core_r core_r vss {0.15f*wire}
Cw_ring_core_n ring_core_n vss {0.15f*wire}
Cw_ring_core_p ring_core_p vss {0.15f*wire}
Cw_ring_core_r ring_core_r vss {0.15f*wire}
Cw_ring_ref_d ring_ref_d vss {0.15f*wire}
Cw_ring_ref_g ring_ref_g vss {0.15f*wire}
Cw_ring_ref_p ring_ref_p vss {0.15f*wire}
Cw_vbn_buf vbn_buf vss {2f*wire} $ runs to all eight buffers

.ends bias
