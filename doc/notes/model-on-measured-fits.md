# The model does not run on the measured fits

model/run.py refuses model/fits/tt.json, with the message "fit.pump.transfer does not rise through 0".
The two branches do not use the same sign convention for the pump's curve:

- model/fit.py records pump.transfer as the charge into the filter against the stage-0 sample
  (holdp - holdn). pll_core's inverted pump inputs are part of that measurement, so the charge
  falls as the held value rises.
- model/pll_model.sv swaps the pump's inputs again. check_loop() in model/run.py then expects the
  curve to rise.

We ran model/tb/step_tb.sv on model/fits/tt.json twice, each time with check_loop bypassed in a
scratch copy: once with the model as committed, and once with the swap removed from a copy of
pll_model.sv. Neither vvp run finished within 60 s and 120 s of wall time, and neither was given
longer. A linearised test fit hung in the same way earlier. The cause has not been found. The first
place to look is the ring's event loop in model/ring_vco.sv, which waits on a fork of a delay and
its inputs.

tests/cases/fit_tt.json, the hand-written test fit, also lacks the keys generated_by and cost that
model/params.py gained. It no longer loads.

Fix, not yet made:
- keep the fit's convention and drop the swap in pll_model.sv, with check_loop() expecting the pump's
  curve to fall;
- find the hang and put a count limit on a model run;
- bring the test fit up to the schema;
- add the model's own tests.
