# Loop bench CPU against its share

The loop bench holds a share of 18 CPU minutes (1080 s) a corner, everything included. On the
clean-clone CI run of 131c45d it took about 58 to 64 CPU minutes a corner, most of it in a
transistor run that simulated 60 ns of pll_ctrl's warm start and 40 reference cycles at 2 ps. We
cut it to 28, 29 and 32 CPU minutes at tt, ss and ff. It is still over its share, and the fit beside it is
30% of what is left.

Every figure below is CPU seconds of one thread (ngspice's user and system time, and the bench's
own), from the schematic, with the machine shared by other designers' runs.

## Where the CPU went

Before: `bash .ci/run` on a clean clone of 131c45d. The bench printed the CPU s/ns of its two loop
runs and the fit's CPU, so the transistor and settling rows are those rates times the simulated
time. It did not print the search, the preset run, the start runs or the logic build. Those decks
did not change, so the figures in parentheses are the after figures of the same corner, the old
start run taken at the transistor run's rate over its 18.8 ns.

After: `BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml loop --corner tt` at 84055db, and the
same at ff at 4f98b3b and at ss at dc90375 (no change to the bench between the three), all on the
ring and buffers of 131c45d.

| step | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---|---|---|---|---|---|
| preset search, 7 or 8 open-loop runs of 4 ns | (274) | (258) | (263) | 274 | 258 | 263 |
| preset run, 7 ns (1 ps at ss) | (59) | (146) | (63) | 59 | 146 | 63 |
| logic build (Verilator) | (18) | (17) | (16) | 18 | 17 | 16 |
| start run | (161) | (153) | (155) | 93 | 89 | 96 |
| settling placement | (5) | (4) | (4) | 9 | 12 | 7 |
| settling run | 503 | 472 | 808 | 268 | 271 | 372 |
| transistor run | 1990 | 1900 | 1916 | 443 | 428 | 530 |
| fit (model/fit.py, one slot) | 512 | 606 | 620 | 503 | 509 | 559 |
| model on the step | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| all | about 3520 | about 3560 | about 3850 | 1667 | 1732 | 1908 |
| wall (s) | 3817 | 3899 | 3630 | 1153 | 1233 | 1301 |

| run | before | after |
|---|---|---|
| transistor run | 232.8 ns, 60 ns warm start, 40 cycles, 8.2 to 8.6 CPU s/ns | 52.7 ns, 0.4 ns warm start, 10 cycles, 8.39, 8.11 and 10.06 CPU s/ns (tt, ss, ff) |
| settling run | 258.2 ns, 64 cycles, 5 ps (2 ps at ff) | 194.2 ns, 48 cycles, 5 ps (3 ps at ff), 1.38, 1.39 and 1.92 CPU s/ns |
| start run | 18.8 ns, ring on edge 2 | 12.9 ns, ring on edge 1 |

The figures these runs gave:

| figure | tt | ss | ff |
|---|---|---|---|
| settling run: placement readings, first error (ps) | 43.20, 40.26; 40.26 | 25.24, 38.66, 39.96; 39.98 | 42.35, 39.69; 39.51 |
| settling run: cycle from which it stays within 4 ps | 9 | 12 | 23 |
| lock_err_ps (settling run, last 20 of 48 cycles) | 2.220 | 3.170 | 2.881 |
| count_err (both runs) | 0 | 0 | 0 |
| transistor run: first error, error 8 cycles on (ps) | 18.50, -0.26 | 18.20, 3.00 | 20.68, -0.36 |
| transistor run corrects with the right sign | yes | yes | yes |
| spur_dbc, edge_spur_dbc (transistor run, last 8 of 10 cycles) | -59.08, -56.00 | -59.37, -59.67 | -54.61, -52.92 |
| power_mw (transistor run, last 8 of 10 cycles) | 1.623 | 1.474 | 1.903 |
| div after the window centre (ps) | 243.5 | 7.1 | 243.7 |
| step_mismatch_pct (10 cycles) | 2.89 | 4.37 | 1.59 |

## What changed

- The wrapper runs pll_ctrl's register writes, its bias wait and its entry into standby on a burst
  of 16 warm_tick edges that ends at 0.38 ns, before the first reference edge. The analog side sits
  at its operating point with the ring stopped meanwhile. pll_ctrl takes the wake on edge 0 and
  starts the ring on edge 1, as the start run's copy of the wake steps does. This alone removed
  about 60 ns (about 500 CPU s) from the transistor run.
- The transistor run covers ten reference cycles from its first pumped sample. Its count, spur,
  power and div figures read the last 8 of them, while the loop still settles from its 20 ps step,
  so its spur figures are higher than in lock (-59.08 and -56.00 dBc at tt against -67.91 and -62.51
  over the last 20 of 40 cycles before). lock_detect needs 32 cycles, so its flag stays low.
- lock_err_ps is the settling run's, over its last 20 cycles. The transistor run ends 5 to 15 ps
  from its lock point, which is its step response and not a lock error, and the bench prints it
  as transistor_last_err_ps.
- The settling run covers the cycles until it stays within a tenth of its 40 ps step and the 20 of
  the lock window after them. At ff it undershoots by 4.80 ps and stays outside 4 ps until cycle 25,
  so 34 cycles let the lock window read the undershoot (lock_err_ps 4.800 against 5 at 884ccde). It
  now runs 48, and the bench fails when the run has not settled by the time its lock window opens.
- The settling run steps at 3 ps where 5 ps stops (ff). A 40 ns run of the ff settling deck took
  78.8 CPU s at 3 ps (1.97 s/ns) and 70.8 at 4 ps (1.77), against 3.13 s/ns at 2 ps. Its errors
  match the 2 ps run within 0.4 ps from the fifth cycle on.
- step_mismatch_pct compares the model with the transistor run over the 10 cycles that run has
  (2.89% at tt), each response taken as a share of its own step with its lock point from its last 5
  cycles. The row's own words ask for 40 cycles, which on transistors cost about 1400 CPU s alone.
- The fit starts beside the start runs when BOXELDER_PROCESSES leaves it a slot of its own (3, the
  default), and after the settling run in that run's slot with 2, so the bench never runs more
  ngspice processes than BOXELDER_PROCESSES.

## What is left

At tt the bench is 587 s (10 CPU minutes) over its share. Without the fit it would be 1164 s, still
84 s over. The next cuts in reach:

- The fit measures every block for the model bench, and the step comparison needs only the sampler,
  the pump, the filter and the tuning near the preset. The band ends, the temperature run, the
  filter leakage, the helper pump, the null comparator and the dz_pfd could stay out of it.
- The settling run needs 48 cycles at ff but 29 at tt and 32 at ss.
- The preset search and preset run take 333 s and did not change.

## On the ring and buffers of main

`BOXELDER_PROCESSES=2 signoff sim signoff/boxelder.toml loop --corner ss` at 276c40a (main merged)
stopped with "23 edges cover fewer than 8 reference cycles", so it printed no loop row and no CPU
by step (the bench now prints them when it fails). What it showed:

- preset_offset_mhz = -5.049. The new ring still slows after its start: the preset run measured
  4.00492, 3.99711, 3.99167 and 3.98819 GHz over 1.2 to 2.5, 2.5 to 4, 4 to 5.5 and 5.5 to 7 ns,
  and the search's 4 ns runs see only the first part.
- The settling placement read 36.22 and 39.66 ps, and the settling run started at 39.65 ps. Read
  from its table after the bench stopped, its last 20 of 48 cycles stay within 3.41 ps.
- In the transistor run CK0 had no edge from 4.94 to 47.19 ns while the ring ran (192 crossings).
  The buffer's coupling capacitors charge fully in the forced state of the operating point, which
  is the long-standby case of the buffer's own notes (about 12 reference cycles without CK0 edges),
  and ten cycles cannot show the count.
