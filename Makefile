CONFIG := signoff/boxelder.toml
CORNER ?= tt
N ?= 16
SEED ?= 1
PYTHON ?= python3
CORNERS := tt ss ff

.PHONY: test unit pending lint synth signoff loop corners ring mismatch behavioural lock-plot model relock budget check-corner check-n check-seed

test: unit lint synth
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

# signoff prints only the keyed rows, so the whole list follows its verdict
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

# LOGIC
RTL := $(sort $(wildcard rtl/*.sv))

lint:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/lint.vlt $(RTL)
	verilator --lint-only -Wall --top-module loop_ctrl rtl/lint.vlt benches/cosim/loop_ctrl.sv $(RTL)
	iverilog -g2012 -t null $(RTL)

synth:
	SYNTH_OUT=build/synth yosys -q -c rtl/synth.tcl

# LOOP ON TRANSISTORS
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER) is not a corner of this design: use tt, ss or ff" >&2; exit 2;; esac

check-n:
	@case "$(N)" in 14|15|16|17|18|19) ;; *) echo "N=$(N) is outside the divider's range: use 14 to 19" >&2; exit 2;; esac

loop: check-corner check-n
	BOXELDER_N=$(N) signoff sim $(CONFIG) loop_full --corner $(CORNER)

corners:
	$(MAKE) loop CORNER=ss
	$(MAKE) loop CORNER=ff

ring: check-corner
	signoff sim $(CONFIG) ring --corner $(CORNER)

# MISMATCH
mismatch: check-corner check-seed
	BOXELDER_SEED=$(SEED) signoff sim $(CONFIG) mismatch --corner $(CORNER)

check-seed:
	@case "$(SEED)" in ''|*[!0-9]*) echo "SEED=$(SEED) must be a whole number" >&2; exit 2;; esac

# Mismatch on one device group at a time (GROUPS in measure/shares.py), six samples each at the
# retuned 4.0 GHz point. The run prints no row figures, so signoff sim reports the rows unmeasured
# and the target stands on the table that the bench leaves instead. It runs in the mismatch bench's
# own folder, which signoff sim empties first.
SHARES_TABLE = build/signoff/boxelder.sim.mismatch/spec/mismatch/$(CORNER)/shares.md
.PHONY: mismatch-shares
mismatch-shares: check-corner check-seed
	@rm -f $(SHARES_TABLE); BOXELDER_SHARES=1 BOXELDER_SEED=$(SEED) signoff sim $(CONFIG) mismatch --corner $(CORNER); \
	test -s $(SHARES_TABLE) || { echo "mismatch-shares: no table in $(SHARES_TABLE)" >&2; exit 1; }; \
	echo "$(SHARES_TABLE):"; cat $(SHARES_TABLE); \
	if grep -q failed $(SHARES_TABLE); then echo "mismatch-shares: a sample was not retuned" >&2; exit 1; fi

# MODEL FIT
# One corner after another, or CORNER=ss alone. Each corner's fit is copied from its run folder,
# which the next signoff sim empties. signoff sim fails while a row of the bench goes unmeasured
# (rj_ps until the jitter budget lands), so the fit is still copied when it loads, and the target
# fails at the end.
MODEL_CORNERS := $(if $(filter command line,$(origin CORNER)),$(CORNER),$(CORNERS))
MODEL_RUN = build/signoff/boxelder.sim.model/spec/model

model:
	@status=0; for corner in $(MODEL_CORNERS); do \
	  case " $(CORNERS) " in *" $$corner "*) ;; *) echo "CORNER=$$corner is not a corner of this design: use tt, ss or ff" >&2; exit 2;; esac; \
	  BOXELDER_MODEL_REGENERATE=1 signoff sim $(CONFIG) model --corner $$corner || status=1; \
	  $(PYTHON) -c "import sys; from model.params import load, save; save(load(sys.argv[1]), sys.argv[2])" \
	    $(MODEL_RUN)/$$corner/fit.json model/fits/$$corner.json || exit 1; \
	  echo "model/fits/$$corner.json from $(MODEL_RUN)/$$corner/fit.json"; \
	done; exit $$status

# RELOCK
# Standby, wake and relock in the model at both ends of the temperature range and at 25 C, each
# run measuring its own leakage, tuning and wake phase on transistors first. One run at a time,
# since each already runs two ngspice processes.
relock: check-corner
	signoff sim -j 1 $(CONFIG) relock --corner $(CORNER) --at temp=-40,25,125

# BEHAVIOURAL LOOP
behavioural:
	signoff sim $(CONFIG) loop_behavioural --corner tt

# The lock plot is made from the table of the last make loop run at the typical corner, from the
# wake on (pll_ctrl's warm start takes the first 58 ns).
LOOP_TABLE := build/signoff/boxelder.sim.loop_full/spec/loop_full/tt/loop/table.txt
lock-plot:
	$(PYTHON) -m measure.plot_lock $(LOOP_TABLE) --out doc/lock_tt.png --vdd 0.7 --start 58e-9 \
	  --title "make loop CORNER=tt N=16, schematic, pll_ctrl co-simulated" --ref "v(ref_pad)" \
	  --ring-p "v(xcore.xsamp0.isop)" --ring-n "v(xcore.xsamp0.ison)" --vctrl "v(vctrl)" \
	  --sample-clock "v(xcore.xsamp0.refd)" --held-p "v(xcore.hold0p)" --held-n "v(xcore.hold0n)" --slope rising

# JITTER BUDGET
# The model bench runs the budget on the fit it measures and leaves the phase noise table in its run
# folder. The plot is drawn even when signoff sim fails on a row, and the target then fails.
budget: check-corner
	@status=0; signoff sim $(CONFIG) model --corner $(CORNER) || status=$$?; \
	$(PYTHON) -m budget.plot $(MODEL_RUN)/$(CORNER)/phase_noise.txt --out doc/phase_noise_$(CORNER).png \
	  --title "Phase noise estimate at 4.0 GHz, $(CORNER) (model bench: schematic block runs and the model)" || exit 1; \
	echo "doc/phase_noise_$(CORNER).png from $(MODEL_RUN)/$(CORNER)/phase_noise.txt"; exit $$status
