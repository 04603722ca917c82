# gm pump sank charge at zero input

The first gm pump gave -0.20 fC per reference cycle at zero input and vctrl = 0.35 V with the 200 ps
code, which is about -8 mV of sampler offset or 1.3 ps of lock error. The down current passes through a
PMOS copy into an slvt NMOS diode at about 0.28 V, so the copy ran at a larger drain voltage than its own
diode and channel-length modulation made the down current about 10% larger than the up current. The NMOS
diode and sink are now rvt, which puts the diode near 0.35 V. At mid-window both output devices then see
the drain voltage of their diodes, and the zero-input charge fell to about -0.05 fC (-3 mV). The
remaining dependence on vctrl comes from the output devices' own drain voltage and is listed with the
pump's figures.
