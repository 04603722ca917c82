# The model did not run on the measured fits

model/run.py refused model/fits/tt.json with "fit.pump.transfer does not rise through 0", and with
that check bypassed vvp never printed a cycle. There were two separate faults.

## Pump sign

model/fit.py records pump.transfer as the charge into the filter against the stage-0 sample
(holdp - holdn), with pll_core's inverted pump inputs inside the measurement, so the charge falls as
the held value rises. model/pll_model.sv swapped the pump's inputs a second time, and check_loop()
expected the curve to rise. A positive held value means the sample came after the ring's crossing,
an early ring, which must lower vctrl. With the fit's own curve that is already so.

Fix: pll_model.sv passes the sample as it is, and check_loop() requires the pump's curve to fall
through zero (and the tuning and sampler curves to rise). tests/test_model_run.py runs a step of
plus and minus 20 ps on the hand-written fit and checks that vctrl moves the right way.

## The stalled reference

step_tb.sv places the first pumped sample by stretching one low phase of the reference by a shift
taken as wrap(...) x T_RING, which is negative half of the time. On tt.json the shift came out at
-8.2 ps, and Icarus takes a negative real delay as a huge unsigned one, so clk_ref stopped after
the wake edge. The ring kept running, which looked like a hang (9.6 us simulated in 10 s, no
sample). The earlier linearised test fit stalled the same way.

Fix: the shift is taken as one whole ring period more, (wrap(...) + 1) x T_RING, between 0.5 and
1.5 periods, which places the sample at the same phase. The step scenario now runs 48 cycles in
about 0.6 s of CPU at every corner's fit.

## Run limit

pll_model.sv now counts reference cycles and stops a run at cycle_limit (a plusarg, 100000 by
default) with a `limit` line, which model/run.py turns into an error, so a scenario that never
reaches its end fails by count. The hand-written test fit gained the keys generated_by, cost,
ring.vctrl, ring.bands_measured, ring.kvco_reach, sampler.null and pump.start, and its pump curve
now falls as pll_core wires the pump.
