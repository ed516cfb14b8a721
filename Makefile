# ---------------------------------------------------------------------------
# Makefile   simulation, tests and sign-off of akisvtrackhold
# ---------------------------------------------------------------------------

CONFIG  ?= signoff/akisvtrackhold.toml
CONFIGS := signoff/sv_core.toml signoff/akisvtrackhold.toml
CORNER  ?= tt
BENCHES := hold gain settle droop sfdr function step startup buffer track_offset headroom hold_loop track_loop hold_offset model noise
BENCH   ?= $(BENCHES)
JOBS    ?= $(shell nproc)
PYTHON  ?= python3

.PHONY: sim test model signoff check layout plots crossings

# one corner, no mismatch samples, the benches side by side on JOBS cores;
# the target fails if any bench missed a row or did not run
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

# every configuration, each run whole; the status is kept until both ran
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test model signoff

# behavioural model and its self-test, on the test case's parameters
model:
	mkdir -p build/model
	iverilog -g2012 -I tests/cases -o build/model/sv_trackhold_test.vvp \
	  model/sv_trackhold.sv model/sv_trackhold_test.sv model/sv_trackhold_clock.sv
	vvp -n build/model/sv_trackhold_test.vvp

# block benches at the six crossings, outside CI; missed limits are
# recorded in doc/crossings.rst, and only a failed run fails the target
crossings: layout
	$(PYTHON) bench/crossings.py

# drawn SV core; Magic exits 0 on a script error, so the GDS is checked
layout:
	rm -f build/layout/sv_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/sv_core.tcl < /dev/null
	test -s build/layout/sv_core.gds

# layout picture and the datasheet plots, from fresh tt runs on the extracted core
plots: layout
	$(PYTHON_EXE) layout/plot_layout.py
	$(PYTHON) doc/plots/make_plots.py
