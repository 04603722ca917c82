# Divider bench operating point fails at ff, -40 C

At ff the divider bench stopped before its first transient with "Transient op failed, timestep too
small", and every node of the kit clock driver was reported as nan. The TSPC stages leave several
nodes held only by off devices at DC. Adding `rshunt=1e12` did not help here. The bench now starts
each run with `uic`: every node starts at 0 V under div_rst, and the reset, held for about 1 ns,
sets the state before the first counted edge. Results at tt with and without `uic` agree.
