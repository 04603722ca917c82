# Slow bands in the ring bench's short window

To keep the ring bench within its share of CI time, the band runs were cut from 2.4 ns (edges from
1.1 ns) to 1.9 ns (edges from 0.9 ns). At ff, with the ring current 12% below nominal, band 4 at the
bottom of the window ran near 2.6 GHz and gave two rising crossings in the 1.0 ns window, and the
bench stopped (ring_figures needs three).

A window of W holds at least floor(W x f) rising crossings, so 1.0 ns is sure of three only above
3 GHz. The bench now repeats a run that is short of crossings with the old 2.4 ns window (1.3 ns of
edges), which is sure of three above 3 / 1.3 ns = 2.3 GHz. Band 0 at the bottom of the window and the
top band at the top of the window always run long, since they are the ring's ends. Band 0 at ff runs
near 2.2 GHz, below that bound, and has given three crossings so far. A run that is still short of
crossings in the long window stops the bench.
