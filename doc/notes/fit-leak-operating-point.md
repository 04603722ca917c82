# Operating point of the held-filter leakage deck

The first leakage deck of model/fit.py (loop_filter with iso set, both pumps off, the bias block,
gmin and abstol at 1e-15 and no shunt) found no operating point at ff and -40 C. ngspice named
xbias.core_n after gmin and source stepping failed, as in the other decks at -40 C.

A node set on the bias core alone did not help. The deck now takes the loop bench's remedy
(doc/notes/loop-operating-point.md): rshunt 1e10 for the operating point, raised to 1e20 20 ns
into the transient, before the 1 us to 10 us window over which the leak is averaged. The shunt's
own current is then gone from the reading.

The first version also reported a leak of zero after a failed run, because the deck printed its
end marker whatever happened. Every transient deck of the fit now prints its last time point,
which must reach the deck's stop time.
