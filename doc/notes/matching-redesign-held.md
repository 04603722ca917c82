# Ring and buffer sized for matching: how they reached the main line

The ring sized for matching (branch ring), the AC-coupled clock buffer with its own dummy (branch
buffer) and the buffer's settle switch (branch wake) were built and measured block by block, merged
into main, and taken out again before landing, because two of their effects broke benches whose
rows the design already met. Those branches are gone. int20 carried the work in main's history,
and int21 mended the loop bench and brought it onto main (last section). The design as it stands
is described in doc/notes/matching-redesign.md.

## What the branches give

Every figure is from the schematic.

| figure | first design (main) | branches | run |
|---|---|---|---|
| buffers' spacing sigma at ss, buffer devices alone | 6.6 deg | 0.99 deg | mismatch bench, 6 samples, BOXELDER_MISMATCH_BLOCKS=d2c_buffer, branch buffer |
| ring's spacing sigma at ss, bias and ring alone | 1.9 deg | 0.79 deg | the same with bias,ring_vco,ring_stage, branch ring |
| ring current sigma from the frequency spread (ss, tt, ff) | 60% slow to 60% fast at ff | 1.4, 3.0 and 4.1% | the same, six samples a corner |
| ring and its core at tt | about 0.5 mW | 5.19 mW | ring bench, branch ring |
| eight buffers at tt | | 3.85 mW | d2c_buffer bench, branch buffer |
| nominal duty, four clocks (tt, ss, ff, ss at wire = 2) | 48.8 to 50.2% | 49.72 to 50.02% | d2c_buffer bench, branch buffer |
| coverage at nominal current and 12% either side, every corner | | 0 MHz uncovered | ring bench, branch ring |
| bw_mhz at code 2 with the pulse capacitors at 0.767 (tt, ss, ff) | 10.67, 7.67, 9.67 | 12.86, 9.05, 12.93 | model bench, branch model on the merged ring and buffer |

The two spacing shares add to about 1.3 deg of sigma at ss by root sum square, against 0.75 deg
for the quadrature row with a fifth of margin, so the redesign alone would not yet meet 3 deg over
80 spacings either (2.7 sigma of 1.3 deg is 3.4 deg).

## Why they did not land

The first two faults below are mended on branch int13 (next section); the settle switch is what
still holds the redesign off main.

- The resized ring drifts after it starts. Its frequency falls by about 1.3% with a time constant
  near 3 ns (doc/notes on the mismatch branch, mismatch-frequency-drift.md: 4.081 GHz at 1.07 ns,
  4.043 GHz settled at ss), most likely its tail mirrors' gates of several pF recharging after the
  start kicks the tails. Every short open-loop run reads it fast, so the loop bench's preset landed
  5.05 MHz off at ss, and the jitter budget's charge kicks stopped at tt and ss.
- The coupled buffer holds the ring's forced state on its coupling capacitors. When the ring
  starts, every coupled input sits half a swing from its trip point, and CK0 stayed silent for
  14.07 ns (3.5 reference cycles) at tt, with 41 deg of spacing at the first edge and 79.2 deg
  after 40 cycles (d2c_buffer bench wake case, settle held low, branch wake). The loop bench's
  transistor run at ss starts from standby, and stopped with "23 edges cover fewer than 8
  reference cycles" on CK0.
- The settle switch (branch wake) closes each feedback resistor while div_rst is high and brings
  the clocks back within one ring cycle of its opening, but the closed switch removes the first
  stage's Miller load and runs the ring 1.6% fast at tt while settle is high, and the open-loop
  decks of the loop and mismatch benches hold div_rst high into their measuring windows.

## The integration branch

Branch int13 carries the redesign with the repairs of the next round, each on its own branch and
merged there (ring2, buf2, settle, loop2, relock2, mism2, loop3, wake3, mism3, buf3). Every figure
is from the schematic, one corner at a time through `signoff sim`, on that branch's commits.

- The ring's tail gate diode runs at four times the band current (Ncopy_p 2560 fins, Ntail_bias
  640 fins), so the start kick on tail_bias decays with 0.8 ns where it took 3.0 ns. A start from the
  forced state stays within 0.1% of the settled frequency from 1 ns on (drift_pct 0.026, 0.017 and
  0.044% at tt, ss and ff, ring bench). A start from the balanced operating point still reads 0.16
  to 0.42% fast at 1 ns. Ring power is 5.40 mW at tt, and 4 pF on band_sum keeps the bias noise
  filter (doc/notes/ring-start-drift.md on the branch).
- The buffers' stages are 1.5 times larger (18 fF coupling, 13 Mohm), the dummy has no
  differential stage, and the eight draw 3.71 mW at tt. The buffers' own spacing sigma at ss is
  1.05 deg from six samples a group with the switch closed, about 0.69 deg by estimate with it open.
- settle comes from ring_en through an RC in pll_core (0.66 ns at tt by a scratch deck), no longer
  from div_rst. A trailing gate behind 500 kohm in each buffer removes the offset that the first
  settle gate rectifies as it opens on the running ring (up to 3.5 deg of spacing decaying over
  about 130 ns at ss before).
- Mismatch bench, 20 samples retuned at 4.0 GHz: quad_err 1.332 deg at ss (duty 49.528 to 50.511%,
  575 CPU s), and 2.004 deg at ff on 17 samples, where seeds 5, 16 and 18 find no operating point
  with every switch open (994 CPU s). tt was not run on the last commit.
- Loop bench at ss: lock_err_ps 2.537, power_mw 6.896, and step_mismatch_pct 102.42 against 20,
  because the closed settle switches load the ring (it runs 4.09 GHz against 4.00 settled in the
  cycle after the release) and they have not opened when div_rst falls. 1471 CPU s.
- Relock bench at 25 C after the ring's start state moved to ph2n: 10 cycles and 0.816 ps at tt,
  44 and 5.812 ps at ss, 41 and 5.367 ps at ff. The closed switches run the ring 4% fast at tt, 17
  to 18% fast at ss and 1.5% slow at ff, and that phase lands in the first pumped sample.

## What int13 left open

int20 (next section) answers the first four items: it has no switch, the ff samples find their
operating point, and the buffer bench's common-mode and wire = 2 duty cases run on the running ring.
The list as int13 left it:

- A settle switch whose closed state loads the ring as the open one does at 4 GHz, and a wake
  sequence in which the switches have opened before the first pumped sample at every corner.
- The open-loop decks' operating points with every switch open at ff (mismatch seeds 5, 16, 18).
- The buffer bench's common-mode runs at ss, dropped on buf3, must come back as a run that moves the
  input common mode on the running ring, and the ss duty at wire = 2 (49.67%) is still open.
- Branch balance (from int13) drops the switches instead: each stage's outputs are equalized while
  ring_en is low, so the couplings charge at the balanced level and settle stays low. The clocks are
  right from the second CK0 cycle at tt and ss (buffer bench wake case), and relock at 25 C reads 12
  cycles and 1.931 ps at tt but 44 cycles and 5.731 ps at ss, where the ring leaves balance about
  100 ps later (doc/notes/ring-balanced-start.md on that branch). ff and the other benches were not
  run on it.
- Then every bench rerun at every corner and the merge.

## The second integration (commit 457de9e)

Branch int20 rebuilt the redesign from main's history (the merges b9b9cc8 and 60b34bc, reverted
since) and mends the faults above another way. Its whole history is kept in main's (merged with
the tree of main kept, commit 5d74697), so `git diff main 457de9e` gives the redesign as it stands.
Every figure below is from the schematic, `signoff sim signoff/boxelder.toml BENCH --corner C` on
the commit named.

- The ring's tail gate diode runs at four times the band current (Ncopy_p 2560 fins, Ntail_bias
  640 fins) with 4 pF on band_sum, so the tail gate recovers from the start kick in about 0.8 ns.
- The buffer and dummy stages are 1.5 times the first coupled buffer's, with 18 fF couplings and a
  200 kohm feedback resistor. The coupling's time constant is about 1.5 ns, so every coupling
  recovers from the ring's forced state by itself and nothing is switched on the ring. The
  open-loop decks kick the balanced ring with a 40 ps dip in ring_en instead of a 260 ps forced
  state, which would charge the fast couplings.
- The ring's start state is held on ph2n, which lands the first pumped sample within 32 ps of the
  lock point at every corner and temperature.
- Every device longer than 20 nm says how many kit gates in series it stands for, and
  doc/notes/long-devices.md on that commit compares a 24-gate stack of the tail mirror with its
  l = 500n stand-in (benches/long_device.sp, 23c58eb).

| bench (commit) | tt | ss | ff |
|---|---|---|---|
| ring (9b150fa): uncovered_mhz, f_low_ghz, f_high_ghz, overlap_min | 0, 3.188, 5.369, 0.669 | 0, 3.304, 5.196, 0.530 | 0, 2.975, 5.454, 0.716 |
| ring (9b150fa): coverage at 0.88 and 1.12 of the ring current | 0 MHz uncovered | 0 | 0 |
| ring (9b150fa): ring power at the 4.0 GHz preset (mW), CPU s | 5.130, 335 | 3.820, 294 | 6.580, 461 |
| mismatch (50c23f5 tt, 2790510 ss and ff): quad_err_deg | 1.872 | 2.173 | 1.477 |
| mismatch: duty_min_pct, duty_max_pct | 49.449, 50.391 | 49.377, 50.413 | 49.452, 50.371 |
| mismatch: samples measured at 4.0 GHz within 20 MHz, CPU s | 20 of 20, 891 | 20 of 20, 853 | 20 of 20, 1243 |
| d2c_buffer (f009efd): nominal duty after 4 ns (%) | 49.945 to 49.963 | 49.880 to 49.921 | 49.946 to 49.963 |
| d2c_buffer: wake, ring frequency in reference cycles 1 to 3 (GHz) | 4.00345, 4.00179, 4.00173 | 4.00578, 4.00145, 4.00138 | 4.00702, 4.00180, 4.00180 |
| d2c_buffer: wake, clocks within 0.3 deg and 0.3% from (ns) | 8.48 | 10.21 | 5.97 |
| d2c_buffer: one buffer, one dummy (uW) | 750.7, 648.0 | 509.7, 423.6 | 1163.4, 1026.8 |
| relock (a4d22ec): cycles at -40, 25, 125 C | 9, 11, 54 | 9, 9, 12 | 22, 28, none |
| relock: err_ps at -40, 25, 125 C | 0.900, 1.234, 9.785 | 0.978, 1.259, 2.869 | 0.817, 1.451, none |
| model (319e4f4 tt, 46e5c77 ss): pm_deg, bw_mhz at code 2 | 70.91, 9.592 | 72.30, 9.057 | not run |
| loop (29df357, ss only) | not run | see below | not run |

At ss and 25 C the d2c_buffer wake case holds the ring within 0.11% of its settled frequency in
the first reference cycle after wake and within 0.002% in the second, where the settle switches of
int13 pulled it by 17 to 18%. The mismatch bench at ff needed every buffer's squaring latch held
resolved for the operating point, since eight samples found no operating point with the latch at
its unstable balance. At ss and wire = 2 the nominal duty is 49.833 to 49.875%.

## Why int20 did not land

The loop bench at ss (29df357) gives lock_err_ps 4.446, count_err 0, spur_dbc -68.15, edge_spur_dbc
-64.05 and power_mw 8.082, but step_mismatch_pct 58.08% against 20, and the bench exits 1 because
the fitted settling run undershoots to -5.36 ps and creeps back about 0.1 ps a cycle, so it is not
within a tenth of its step when its lock window opens at cycle 28. It took 2617 CPU s. The
transistor run's error rises from 12.31 to 15.61 ps over its first pumped cycle before it falls,
where the model falls from the start. Two slow settlings after the transistor run's start were
found on the way:

- pll_ctrl resets the band code to 0, and the preset band is written about 60 ps into the run, so
  band_sum (4 pF and the gates of the long PMOS mirrors) settles for tens of ns. The ring ran
  3.70 GHz at 6.3 ns and reached 4.0 GHz only at about 29 ns. The bench now sets band_sum at the
  preset band's level for the operating point.
- With that set, the transistor run's ring still ran 249.4 ps periods where the start run, with
  the same wake, ran 250.1 ps (0.28%). The node that settles was not found. The couplings'
  recovery accounts for about 0.1% in the first reference cycle only.

The model's agreement row was met on main, so landing int20 would turn it into a miss, and it
stays off main's tree. What comes next:

- Find the node behind the 0.28% (band_sum, tail_bias, fine_sum or the ring's own beta multiplier)
  by printing them through the transistor run, and either give the logic runs an operating point
  at the preset codes or let the sequencer enable the pump a reference cycle later, after the
  couplings and the bias have settled, so the first pumped sample sees the settled ring.
- The settling run's slow creep at ss, then the loop bench at tt and ff, and the model bench at ff.
- The jitter budget stops on the resized ring at tt and ss (its settle check reads 5.5 and 7.5%
  with 0.5 fC kicks), so rj_ps is not printed.
- CPU on int20, a corner: ring 294 to 461 s, mismatch 853 to 1243 s, relock 671 to 684 s, loop
  2617 s at ss, model 579 to 635 s, d2c_buffer 194 to 222 s, all against the architecture's shares
  except the ring's.

## The loop bench on int21

The 0.28% came from the bench, not the design. The logic runs solved their operating point at
pll_ctrl's reset band, and the band written 60 ps into the run kicked ib_ring by 23 mV and left
band_sum 0.55 mV low when the ring started, so the ring ran 0.13% fast in the first pumped cycle.
The wrapper now holds the written codes from the operating point on, and the settling run covers
56 cycles, since the filter's zero leaves a tail of about 125 ns at ss that the model shows too
(doc/notes/loop-bench-wake-codes.md). The wake sequence is unchanged. step_mismatch_pct reads 2.48,
2.62 and 4.18% at tt, ss and ff, and the bench exits 0 at every corner (7cc1555 tt and ff,
cc10047 ss). It still takes 1620 to 2426 CPU s a corner.

The mismatch, relock and model benches were rerun on the same branch with their costs cut and
the jitter budget's kicks placed on the ring's measured period (doc/notes/mismatch-bench-cost.md,
doc/notes/relock-early-wake-phase.md, doc/notes/budget-kick-placement.md). The figures are in the
README's results table. With model_agreement met at every corner, no row that main met before is
missed, and the redesign landed on main.
