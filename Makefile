# ---------------------------------------------------------------------------
# Makefile   simulation, tests and sign-off of akisvtrackhold
# ---------------------------------------------------------------------------

CONFIG  ?= signoff/akisvtrackhold.toml
CORNER  ?= tt
BENCHES := hold gain settle droop sfdr function step startup
BENCH   ?= $(BENCHES)
PYTHON  ?= python3

.PHONY: sim test signoff check

# one corner, no mismatch samples
sim:
	@for bench in $(BENCH); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff
