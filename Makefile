CONFIG := signoff/boxelder.toml
CORNER ?= tt
N ?= 16
PYTHON ?= python3
CORNERS := tt ss ff

.PHONY: test unit signoff loop ring behavioural lock-plot check-corner check-n

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# LOOP ON TRANSISTORS
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "CORNER=$(CORNER) is not a corner of this design: use tt, ss or ff" >&2; exit 2;; esac

check-n:
	@case "$(N)" in 14|15|16|17|18|19) ;; *) echo "N=$(N) is outside the divider's range: use 14 to 19" >&2; exit 2;; esac

loop: check-corner check-n
	BOXELDER_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

ring: check-corner
	signoff sim $(CONFIG) ring --corner $(CORNER)

# BEHAVIOURAL LOOP
behavioural:
	signoff sim $(CONFIG) loop_behavioural --corner tt

lock-plot:
	$(PYTHON) benches/lock_plot.py
