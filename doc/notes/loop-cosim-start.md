# Bringing pll_ctrl into the loop deck through d_cosim

The loop bench's transistor and whole runs take their codes and enables from pll_ctrl, compiled by
Verilator into a d_cosim library. Four things went wrong on the way, each found at tt on the
transistor run's deck.

- The operating point failed with every node set we have. d_cosim gives every output zero until the
  first event, so the deck was solved with div_rst and iso low (divider and dz_pfd out of reset,
  TSPC nodes floating) and band, divn and pulse at zero. With the same pins forced to pll_ctrl's
  reset state the operating point converges by gmin stepping. The wrapper now sends div_rst and iso
  out inverted, so the all-zero start is the reset state.
- An asynchronous reset acts in Verilator only on an edge, so rst_n low from the start left the
  flops at zero until the first clock. rst_n now starts high and falls at 10 ps.
- Trap stopped at the first reference edges with a step of 2.5e-24 s. The null comparator's SR
  latch starts balanced at mid-rail and resolves slowly, and the bridge on it saw many crossings.
  Every analog output now reaches the logic through two kit INVx1 cells, as it would reach the
  logic's own cells.
- Trap then still stopped with a 2.5e-24 s step at reference vertices. Two causes were found by
  running the same deck with one change at a time. A start time for the output (the tran command's
  tstart) made the run stop at a reference vertex of the first cycles, with or without the shift of
  the vertices, and the same deck ran with tstart at zero. A vertex on the stop time stopped it too.
  The logic runs now save from zero and the bench drops the rows it does not need, the start run
  stops clear of its last vertex, and the reference edges sit a fraction of a ps off the 1 ps output
  grid (first edge at 0.50037 ns), which was the first change tried.

## Start phase

pll_ctrl starts the ring on a reference edge, as after a real standby, so the first pumped sample
falls where the ring's own delays put it. The bench moves every reference edge after that one by
a single phase step, which puts the first pumped sample 20 ps (transistor run) or 40 ps (whole run)
after the locking crossing.

pll_ctrl needs 60 ns of power-up and warm start before it wakes the ring, and every ns costs the same
7 to 8 CPU s as a locked one, because the step is held at 2 ps. The step is therefore found by a
short start run in which a copy of the wake steps alone (benches/cosim/wake_start.sv) drives the same
bridges, pin drivers and receivers. It costs about 150 s of CPU in place of about 700. The loop run
fails if its first pumped sample lands more than 5 ps from the target, which would mean that the
copy no longer matches pll_ctrl's wake.

The warm start itself now takes 0.4 ns. The wrapper clocks pll_ctrl from the reference or from a
burst of 16 warm_tick edges (20 ps apart) that ends before the first reference edge, and its
register writes, the bias wait of 8 cycles and the entry into standby run on those edges. The analog
side sits at its operating point meanwhile, with the ring stopped and the filter held, so it has
nothing to wait for. Both logic runs then take the wake on reference edge 0, start the ring on edge 1
and enable the pump on edge 2, so the start run and the loop run share one timeline
(doc/notes/loop-bench-share.md).
