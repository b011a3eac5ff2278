# CAELIS high-side current-sense front end

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG = signoff/caelis.toml
BENCHES = gain offset dac trim wake step stab supply

.PHONY: sim test pytest signoff generated check-generated pending

# every bench at the typical corner (one mismatch sample where a row draws samples),
# and a table of the figures
sim: check-generated
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 1 -j $(JOBS) --out build/sim
	@cat build/sim/spec/table.md

# the test suite and the whole sign-off; SIGNOFF FAIL or ERROR fails
test: check-generated pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# generated netlists: the junction probes and the trim DAC
generated:
	$(PYTHON) tools/junctions.py
	tclsh cells/trimdac.tcl

check-generated:
	$(PYTHON) tools/junctions.py --check
	@mkdir -p build
	tclsh cells/trimdac.tcl output build/trimdac.spice
	cmp build/trimdac.spice cells/trimdac.spice || { echo "cells/trimdac.spice is out of date: run make generated" >&2; exit 1; }
