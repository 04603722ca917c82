# Control logic

pll_ctrl is the PLL's control logic, written in SystemVerilog in rtl/ and clocked by the 250 MHz
reference. It starts the loop, finds the band, hands the loop from the frequency helper to the
sampler, judges lock, and runs standby and wake. Every output is a flop loaded from the next state,
so the analog blocks never see a decode glitch. The only other clock is the divided ring clock,
which drives a Gray counter of its own.

| module | file | function |
|---|---|---|
| pll_ctrl | rtl/pll_ctrl.sv | top, synchronisers, band in use |
| regs | rtl/regs.sv | register block on the bus |
| sequencer | rtl/sequencer.sv | states and output flops |
| standby | rtl/standby.sv | entry and wake steps |
| band_search | rtl/band_search.sv | five-step binary search and one extra count |
| acquisition | rtl/acquisition.sv | helper pump until outside is quiet, with a time limit |
| lock_detect | rtl/lock_detect.sv | lock, loss of lock, time limit before lock |
| gray_counter | rtl/gray_counter.sv | divided clock count, clocked by clk_div |
| synchroniser | rtl/synchroniser.sv | two flops into the reference domain |

## Ports

| port | dir | width | function |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, 250 MHz |
| rst_n | in | 1 | asynchronous assert, released on a reference edge |
| clk_div | in | 1 | divided ring clock, up to 600 MHz |
| outside | in | 1 | dz_pfd, error beyond the dead zone, asynchronous |
| outside_wide | in | 1 | dz_pfd, error beyond about 450 ps, asynchronous |
| null_q | in | 1 | null comparator, high at the stable lock point, asynchronous |
| bus_write, bus_addr, bus_wdata | in | 1, 4, 8 | register writes, taken on the clk_ref rising edge |
| bus_rdata | out | 8 | read data of bus_addr, combinational |
| band | out | 5 | band code of the ring |
| divn | out | 5 | divide ratio N |
| pulse | out | 3 | gm pump pulse-width code |
| ring_en | out | 1 | ring running (low forces its start state) |
| div_rst | out | 1 | divider and dz_pfd held in reset |
| iso | out | 1 | both pumps disconnected from the filter |
| preset | out | 1 | filter tied to vmid |
| fll_en | out | 1 | helper pump on |
| pump_en | out | 1 | gm pump on |
| locked | out | 1 | lock declared |
| cal_fail | out | 1 | the band search cannot reach N times 250 MHz |

The loop bench co-simulates the module through d_cosim, so the port list is fixed.

## Registers

| addr | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | bit 0 run, bit 1 standby request, bit 2 band_manual (use BAND and skip the search) | 0 |
| 1 | DIVN | 4:0 divide ratio N (the divider supports 14 to 19) | 16 |
| 2 | BAND | 4:0 manual band | 16 |
| 3 | PULSE | 2:0 gm pump pulse-width code | 2 |
| 4 | STATUS, read | bit 0 locked, bit 1 cal_fail, bit 2 lock lost (sticky, a write with bit 2 set clears it), bits 7:4 state | |
| 5 | BAND_USED, read | 4:0 band on the band output | |

Other addresses read 0 and ignore writes. divn and pulse come straight from their registers. The
band output follows BAND one cycle after a write, except while a searched band is in use (from the
start of a search until run is cleared, unless band_manual is set). A loss of lock in the same cycle
as the clearing write keeps the sticky flag set.

## States

| state | STATUS 7:4 | ring_en | div_rst | iso | preset | fll_en | pump_en | leaves when |
|---|---|---|---|---|---|---|---|---|
| IDLE | 0 | 0 | 1 | 1 | 0 | 0 | 0 | run is set |
| BIAS | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 8 cycles have passed |
| RING | 2 | 1 | 1 | 1 | 0 | 0 | 0 | 4 cycles have passed |
| SEARCH | 3 | 1 | 0 | 1 | 1 | 0 | 0 | the search ends |
| ACQUIRE | 4 | 1 | 0 | 0 | 0 | 1 | 0 | outside has been low for 64 cycles and null_q is high, or the limit expires |
| TRACK | 5 | 1 | 0 | 0 | 0 | 0 | 1 | lock, loss, the limit or standby |
| LOCKED | 6 | 1 | 0 | 0 | 0 | 0 | 1 | loss or standby |
| STANDBY | 7 | steps below | | | | | | the wake ends |
| FAIL | 8 | 1 | 0 | 1 | 0 | 0 | 0 | run is cleared |

The reset state of the outputs is that of IDLE with band = BAND, divn = DIVN and pulse = PULSE, and
locked and cal_fail low. Clearing run returns to IDLE from any state. preset is high in SEARCH alone.

## Normal operation

Writing run starts the sequence. Counted from the edge that takes the write, ring_en rises at edge
9 and the search starts at edge 13 with div_rst low and preset high. With band_manual set, RING goes
straight to ACQUIRE and preset is never asserted.

The search counts divided cycles in windows of 256 reference cycles, after 16 cycles of settling at
each band, so each trial takes 272 cycles. At the target the divided clock runs at the reference
frequency, so every window of a band on target holds 256 divided cycles whatever N is (N times 256
ring cycles). The count is read from the Gray counter through a two-flop synchroniser on each bit.
This is safe because the Gray register changes one bit per divided cycle, and divided edges are at
least 1.67 ns apart.

- Five binary steps from band 16 keep a bit when its count is below 256. They end on the highest band
  that runs slow (c) and its neighbour c + 1.
- One extra count is made on whichever of c and c + 1 the last step did not count. The band whose
  count lies nearer 256 is kept, and a tie goes to the lower band.
- When band 31 still runs slow by more than 8 counts (1/32, inside the half fine range of about
  4.5%), or band 0 runs fast by more than 8, cal_fail rises. The sequencer then stays in FAIL with the
  band held, the pumps off and iso high, and nothing else moves until run is cleared.

The search takes 1634 cycles (6.5 us) from the SEARCH state to ACQUIRE, or 1362 cycles when band 31
runs slow, which needs no extra count.

In ACQUIRE the helper pump runs with the gm pump off. The handover to the gm pump comes only after 64
consecutive cycles with outside low, and then on the first sample with null_q high. With the
synchroniser and the sample flop, pump_en rises 67 edges after outside last falls. A run of 63 quiet
cycles followed by one hit starts the count again. Through the 140 ps window 64 quiet cycles admit at
most 280 ps / 64 = 4.4 ps a cycle, 4.4 MHz at 4 GHz, where 32 admitted 8.75 MHz and the sampler loop
slipped from some phases (doc/notes/handover-above-pull-in.md). The sample off the null keeps the
sampler loop from starting at its unstable point with a few MHz left, from where it pulled in so slowly
that lock_detect's limit expired.
If the handover does not come within 4096 cycles (16.4 us), the band search restarts. With
band_manual set the limit restarts acquisition in the same band.

In TRACK and LOCKED lock_detect takes one sample a cycle after an arming delay of 4 cycles.

- Lock is declared after 32 consecutive samples with outside_wide low and null_q high.
- A loss is 4 hits among the last 16 samples. A hit is a sample with outside_wide high, or, once
  lock is declared, a sample with null_q low. Three hits in 16 are kept. The null hits drop lock at
  the sampler's first slip, where outside_wide alone waited for 440 ps of divider drift.
- A TRACK state that does not reach lock within 512 samples counts as a loss, so a wake at the
  detector's null (outside_wide low, null_q low) ends in acquisition and never in a false lock.
- The first loss after a search returns to ACQUIRE. The second restarts the search. A loss from
  LOCKED sets the sticky flag in STATUS.

## Standby and wake

Standby is entered from TRACK or LOCKED when the standby bit is set. Apart from the warm start below,
a request made in any other state waits for TRACK. Entry first freezes and clears lock_detect and opens the pumps, then stops the
ring and holds the divider. Band, divn and pulse keep their values throughout. Counted from the edge
that takes the write setting standby:

| edge | step |
|---|---|
| 1 | pump_en low, iso high, locked low, lock_detect cleared |
| 2 | ring_en low, div_rst high |

dz_pfd is held in reset with the divider, and lock_detect is already cleared when the divider stops,
so no loss is seen in standby and the search never presets the held vctrl.

The wake is the same after a standby from lock and after a warm start. Counted from the edge that
takes the write clearing standby (edge 0):

| edge | step |
|---|---|
| 1 | ring_en rises |
| 2 | div_rst falls (dz_pfd leaves reset), iso falls, pump_en rises |
| 3 | TRACK, lock_detect enabled |
| 8 | lock_detect takes its first sample |
| 40 | earliest locked, with outside_wide low and null_q high throughout |

There is no acquisition in the wake. The sample taken at edge 8 holds dz_pfd's output from the
cycle after edge 5, because the synchroniser and the sample flop delay it by three edges. The
comparisons made in the first cycles after the divider restarts (edges 2 to 4) are therefore never
counted, which is the re-arm two comparisons after the release.

### Warm start

When run is written together with band_manual and standby, the sequencer waits its bias time (BIAS,
8 cycles) and goes straight to STANDBY at edge 9. No output moves. The ring stays stopped, the
divider held, iso high, both pumps off, and the band is BAND. Clearing standby then runs the wake
above.

## Parameters

| module | parameter | value | meaning |
|---|---|---|---|
| sequencer | BIAS_CYCLES | 8 | bias settling before the ring starts |
| sequencer | RING_CYCLES | 4 | ring start before the divider is released |
| band_search | WINDOW | 256 | reference cycles of one count, and the target count |
| band_search | SETTLE | 16 | cycles after each band change |
| acquisition | HANDOVER | 64 | quiet cycles of outside before the handover |
| acquisition | LIMIT | 4096 | cycles before the search restarts |
| lock_detect | ARM | 4 | cycles ignored after TRACK is entered |
| lock_detect | LOCK | 32 | good samples for lock |
| lock_detect | HISTORY, LOSS | 16, 4 | loss window and its hits |
| lock_detect | LIMIT | 512 | samples allowed to reach lock |
| pll_ctrl | COUNT_BITS | 10 | Gray counter width (614 divided cycles a window at 600 MHz) |

The acquisition limit was set at 4.0 times the slowest normal acquisition of the bench around the
model on the fits before the ring reference (1012 cycles). On the present fits the slowest is 796
cycles (below), so the limit is 5.1 times it.

## Timing

The flow must time clk_div as a clock of its own at 600 MHz (the top band of the fast corner with
N = 14 reaches about 580 MHz) and clk_ref at 250 MHz. The two clocks are asynchronous. The Gray bus
from gray_counter to the first synchroniser flops needs a maximum delay and skew below one divided
period (1.67 ns). outside, outside_wide and null_q enter only through synchronisers. rst_n reaches
the divided domain through its own two-flop release in gray_counter.

## Bench around the model

The logic bench (benches/logic.py, signoff bench logic) runs the Icarus reset test first and then
the cases below around the real-number model (model/pll_model.sv around this RTL), on each
of the fits model/fits/tt.json, ss.json and ff.json at the fit's own temperature unless a case says
otherwise. Every case is a scenario of model/tb/logic_tb.sv, run through model/run.py. A scenario
prints one `check name=... pass=0|1` line for each of its checks, and the bench fails if a case
prints other checks than its list, a line that does not parse, or reaches the model's cycle limit.
failures counts the failed checks and the model's own assertions over every case and fit. The limit
check (limit_margin) is made by the bench from the other cases of the same fit.

Cases that need a locked loop but not a search (standby, wake_at_null, loss) start warm, as the
loop bench does: run with band_manual and standby, the fit's band, vctrl set to the lock voltage,
then band_manual cleared in standby so that a second loss searches, and a wake. The lock point is
the fit's sampler.null. lock_error is the worst sampler error from the lock point over 64 cycles
that follow 64 cycles of lock, and frequency is the ring's cycles over those 64 cycles read from its
phase, which must be 64 N within half a cycle.

| case | what it does | checks |
|---|---|---|
| cold_n14, cold_n16, cold_n19 | reset, run at N, band search with vctrl preset to vmid, acquisition, handover, lock (R3) | band is the nearest at vmid to N x 250 MHz, or its neighbour within one count; lock with one search and no loss; every handover after HANDOVER (64) quiet cycles as the logic sees them; lock_error at most 5 ps; frequency |
| cal_fail_slow, cal_fail_fast | a copy of the fit with every band scaled so that band 31 runs 10% below, or band 0 10% above, N x 250 MHz at vmid | cal_fail in FAIL at the end band (31 or 0); for 256 cycles afterwards no lock, both pumps off, iso high, no preset, codes unchanged, vctrl moved only by the leak |
| handover | band_manual at the fit's band from -20, -6, +6 and +20 MHz, the reference shifted by 0.15, 0.65, 0.4 and 0.9 periods once the helper runs (C1) | each locks with no loss; every handover after HANDOVER (64) quiet cycles |
| drift_out | cold start, then a 40 K ramp in 100 cycles toward the middle of the range as acquisition starts (C2) | the acquisition limit restarts the search; lock again at the nearest band; lock_error; frequency |
| limit_margin | from the cases above | acquisition limit (4096) above the slowest normal acquisition of the cold starts and handovers |
| standby | warm start, lock, 10 us of standby (2500 cycles), wake (R6) | lock_detect cleared and disabled, locked low throughout; vctrl within 1 mV of its value before standby plus the leak's droop; relock without acquisition, search or the sticky loss flag; preset never asserted; band, divn and pulse kept; lock_error; frequency |
| wake_at_null | warm start, lock, standby, a wake with the reference shifted so that the first pumped sample lands half a period from the lock point (R4) | the first sample at the null within 1 ps; no sample with lock declared a quarter period or more from the lock point; lock later; lock_error; frequency |
| loss | warm start, lock, two reference jumps of 8 ring periods (R6, loss of lock) | the first loss sets the sticky flag and acquires again without a search; the second searches; lock each time; band; lock_error; frequency |
| ramp | cold start at one end of -40 to 125 C (tt and ff at -40, ss at 125), then a ramp to the other at 0.005 K a cycle while locked and 0.05 K a cycle after the first loss (R9) | band at the start; lock; lock again at the far end at its nearest band; lock_error; frequency; and a report of the drift held |

The jumps of the loss case are whole ring periods, so only dz_pfd sees them. A jump that moves the
sampler by a quarter period or more would trip the model's lock_at_null assertion in the five
samples that lock_detect needs to see the loss. The ramp is slower than the gm pump's slew (about
0.014 K a cycle at ss) while locked. After the first loss it runs ten times faster, because a real
ramp is far slower than any search and the bench has no time for ten searches a fit.

The model holds the ring's tuning at the control window's ends (model/curves.sv). Before, every band
extended its line beyond the window without end, so no temperature drift could take the ring out of
reach and the drift and ramp cases could not be written.

### Results around the model

`signoff run signoff/boxelder.toml` on 5e143e9, with the model on the committed fits (model/fits,
measured from schematic block runs by make model on the 675 ohm ring reference). The bench took
512.6 CPU s. failures = 193: five failed checks in drift_out, and 187 assertions and one failed
check in ramp. Each cell gives the failed checks and the model's assertions.

| case | tt | ss | ff |
|---|---|---|---|
| cold_n14, cold_n16, cold_n19 | pass | pass | pass |
| cal_fail_slow, cal_fail_fast | pass | pass | pass |
| handover | pass | pass | pass |
| drift_out | limit, band | limit, band | limit |
| limit_margin | pass (740 cycles) | pass (676) | pass (796) |
| standby | pass | pass | pass |
| wake_at_null | pass | pass | pass |
| loss | pass | pass | pass |
| ramp | 117 assertions | 70 assertions | end_band |

drift_out fails at every fit and stays in the bench as it is, a listed failure. The ring is now
flatter over temperature, so the case's 40 K step no longer takes it out of its band's reach. The
acquisition limit never expires (timeouts=0, searches=1), and the loop locks again in the band it
started in (15 at tt, 16 at ss, 12 at ff) with no loss, after 701, 730 and 768 cycles. lock_error
and frequency pass. The band check fails at tt and ss, where the nearest band at the new
temperature is 14 (65 C) and 18 (85 C), and passes at ff, where band 12 is still the nearest at 0 C.

The ramp is R9's case and stays a listed failure, although the loop now holds lock much further:

- At tt lock holds from -40 to 114.75 C, with vctrl carried from 0.363 to 0.191 V.
- At ss lock holds from 125 down to 76.64 C, with vctrl carried from 0.329 to 0.471 V.
- At ff lock holds over the whole ramp from -40 to 125 C, with vctrl carried from 0.367 to 0.299 V.

At tt and ss the loss returns to ACQUIRE, the acquisition limit expires once, and the second search
locks at the nearest band at the far end (13 at tt, 29 at ss). Every check passes there, and the
case fails on the model's assertions (117 at tt, 70 at ss), which the bench prints as a count only.
At ff no loss, search or assertion occurs, and end_band fails because band 12 is kept where band 11
is the nearest at 125 C. cal_fail stays low in the ramp at every fit. A part that must hold lock
over a temperature ramp still needs a vctrl window comparator to step the band before the loss, or a
recalibration.

The first run of the bench, with HANDOVER = 32 and neither null change, gave failures = 359: besides
the ramp, handovers at up to 9.7 MHz slipped and locked only after a second acquisition (handover at
tt and ff, cold_n19 at ff), and lock_at_null fired at ss where the assertion was centred on the
crossing 18 ps from the lock point. A second run with HANDOVER = 64 alone left cold_n14 at ff, where
the handover came near the detector's null with 3.0 MHz left and the pull-in took 516 cycles, past
lock_detect's limit (doc/notes/handover-above-pull-in.md).

| figure | tt | ss | ff |
|---|---|---|---|
| band at vmid, N = 14, 16, 19 | 10, 15, 22 | 10 (nearest 11), 16, 25 | 8, 12, 18 |
| cycles to lock in cold_n16, as the case counts them | 775 | 264 | 801 |
| worst lock_error over the cases that locked (ps) | 0.837 | 1.146 | 0.676 |
| largest frequency error at a handover (MHz) | 4.1 | 2.2 | 4.0 |
| vctrl over 10 us of standby, and the leak's droop (mV) | -0.006, -0.004 | -0.013, -0.003 | -0.009, -0.009 |
| cycles to lock after the wake (standby) and after the first sample (wake at the null) | 40, 66 | 40, 66 | 40, 58 |
| ramp: temperature at the first loss (C), vctrl held from and to (V) | 114.75, 0.363 to 0.191 | 76.64, 0.329 to 0.471 | no loss, 0.367 to 0.299 |

## Results

| check | command | result |
|---|---|---|
| lint | `make lint` (verilator 5.046 --lint-only -Wall, iverilog 13 -g2012) | clean, one waiver in rtl/lint.vlt for the unused upper bits of bus_wdata |
| synthesis | `make synth` (yosys 0.69 with read_slang, ASAP7 RVT TT NLDM libraries) | 1000 cells, 154.74 um2, 200 flip-flops (DFFASRHQNx1), no latch |
| reset test | `signoff sim signoff/boxelder.toml logic` | reset_unknown = 0 (row logic_reset met) |
| bench around the model | `signoff run signoff/boxelder.toml` on 5e143e9 | failures = 193 (row logic_bench unmet), above |
| directed tests | `python3 -m pytest tests/test_logic_sequence.py` | wake and entry steps, search at N = 16 and 14, cal_fail at both ends, handover, limits, loss and wake at the null, all as above |

Synthesis reads the libraries from $FLOW_HOME/platforms/asap7/lib/NLDM, because $PDK_ROOT/asap7
holds no Liberty. Setting ASAP7_CORNER=SS maps on the slow libraries instead. The synthesis run gives
no timing. The OpenROAD flow and the co-simulation in the loop have not been run yet.
