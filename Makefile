# CAELIS high-side current-sense front end

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG = signoff/caelis.toml
BENCHES = gain offset dac trim wake step stab dacstab supply

.PHONY: sim test pytest signoff generated check-generated pending layout junctions

LAYOUTS = bdpair nload trimdac
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every bench once at the typical corner, without mismatch, and a table of the figures
# (--samples 0 leaves out the rows that draw samples; the benches still run)
sim: check-generated junctions
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/sim
	@cat build/sim/spec/table.md

# the test suite and the whole sign-off; SIGNOFF FAIL or ERROR fails
test: check-generated junctions pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# generated netlists: the trim DAC's unit array and its switches
generated:
	tclsh cells/trimdac.tcl

check-generated:
	@mkdir -p build
	tclsh cells/trimdac.tcl array build/trimdac.spice switch build/trimswitch.spice
	for cell in trimdac trimswitch; do \
	    cmp build/$$cell.spice cells/$$cell.spice || { echo "cells/$$cell.spice is out of date: run make generated" >&2; exit 1; }; \
	done

# junction probes of the benches, over the drawn blocks' extracted netlists
junctions: layout
	$(SIGNOFF) extract $(CONFIG) $(LAYOUTS)
	$(PYTHON) tools/junctions.py --drawn $(LAYOUTS:%=build/extracted/%.spice)

# drawn blocks: each script writes build/layout/BLOCK.mag, its generated subcells and BLOCK.gds
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl cells/%.spice
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	$(MAGIC) $< < /dev/null
	@test -s $@ || { echo "$< wrote no $@" >&2; exit 1; }
