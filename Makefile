# ---------------------------------------------------------------------------
# Makefile   simulation, tests and sign-off of akisvtrackhold
# ---------------------------------------------------------------------------

CONFIG  ?= signoff/akisvtrackhold.toml
CORNER  ?= tt
BENCHES := hold gain settle droop sfdr function step startup
BENCH   ?= $(BENCHES)
PYTHON  ?= python3

.PHONY: sim test signoff check

# one corner, no mismatch samples; every bench runs and prints its figures,
# and the target fails at the end if any bench missed a row or did not run
sim:
	@status=0; for bench in $(BENCH); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff
