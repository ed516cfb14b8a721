# ---------------------------------------------------------------------------
# Makefile   simulation, tests and sign-off of akisvtrackhold
# ---------------------------------------------------------------------------

CONFIG  ?= signoff/akisvtrackhold.toml
CONFIGS := signoff/sv_core.toml signoff/akisvtrackhold.toml
CORNER  ?= tt
BENCHES := hold gain settle droop sfdr function step startup buffer track_offset headroom hold_loop
BENCH   ?= $(BENCHES)
PYTHON  ?= python3

.PHONY: sim test signoff check layout plots

# one corner, no mismatch samples; every bench runs and prints its figures,
# and the target fails at the end if any bench missed a row or did not run
sim: layout
	@status=0; for bench in $(BENCH); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# every configuration, each run whole; the status is kept until both ran
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# drawn SV core; Magic exits 0 on a script error, so the GDS is checked
layout:
	rm -f build/layout/sv_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/sv_core.tcl < /dev/null
	test -s build/layout/sv_core.gds

# layout picture for the documents, from the built GDS
plots: layout
	$(PYTHON_EXE) layout/plot_layout.py
