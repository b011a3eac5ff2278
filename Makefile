# CAELIS high-side current-sense front end

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG = signoff/caelis.toml
ANALOG_CONFIGS = signoff/bdpair.toml signoff/nload.toml signoff/trimdac.toml
BENCHES = gain offset dac trim wake step stab dacstab supply

.PHONY: sim test pytest signoff generated check-generated pending layout pictures junctions mc mc-gain mc-trim crossings datasheet trim \
    model-records logic flow flow-update stale-fuses

LAYOUTS = bdpair nload trimdac
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every bench at the typical corner, at each row's conditions and at two mismatch samples (--samples 2, the
# fewest that signoff takes: rows that draw samples take two, and each bench also runs two samples of its own),
# and a table of the figures; then the benches without a mismatch sample: the model (its block decks can't hold
# the whole circuit's sample, so it refuses one), the logic and the flow (no corner), and the events deck
ONCE_BENCHES = model logic flow events
sim: check-generated junctions
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 2 -j $(JOBS) --out build/sim
	$(SIGNOFF) sim $(CONFIG) $(ONCE_BENCHES) --corner tt -j $(JOBS) --out build/sim-once
	@cat build/sim/spec/table.md build/sim-once/spec/table.md

# the test suite, the whole sign-off (SIGNOFF FAIL or ERROR fails) and the production trim of the 20 parts
test: check-generated junctions pytest pending signoff trim

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn blocks first (DRC, LVS, their own rows), then the whole circuit; each must end in PASS or OPEN
signoff: layout
	for config in $(ANALOG_CONFIGS) $(CONFIG); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# generated netlists: the trim DAC's unit array and its switches, and the control logic from the flow's routed
# netlist with the wire estimates of the enable and precharge buses
CTRL_PORTS = EN END TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENA ENA_N PRE TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0
CTRL_SPICE = $(PYTHON) tools/verilog_to_spice.py flow/ctrl.routed.v --supplies "VDDA VSS" --ports "$(CTRL_PORTS)" \
    --wire ENA=50f --wire ENA_N=50f --wire PRE=20f

generated:
	tclsh cells/trimdac.tcl
	$(CTRL_SPICE) --output cells/ctrl.spice

check-generated:
	@mkdir -p build
	tclsh cells/trimdac.tcl array build/trimdac.spice switch build/trimswitch.spice
	$(CTRL_SPICE) --output build/ctrl.spice
	for cell in trimdac trimswitch ctrl; do \
	    cmp build/$$cell.spice cells/$$cell.spice || { echo "cells/$$cell.spice is out of date: run make generated" >&2; exit 1; }; \
	done

# control logic: the Icarus benches, and the stock OpenROAD flow (flow-update rewrites the committed routed
# netlist, after which make generated must follow)
logic:
	$(PYTHON) benches/logic.py

flow:
	flow/run.sh

flow-update:
	flow/run.sh --update
	$(MAKE) generated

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

# the committed pictures doc/layout-BLOCK.png, from the GDS of `make layout`
pictures: layout
	$${PYTHON_EXE:-$(PYTHON)} tools/layout_png.py

# the datasheet's curves doc/datasheet-*.png, from the sign-off run that `make signoff` leaves in build/signoff/caelis
# and from a run of the events deck (a live trim change and a short EN glitch), which no row reads
datasheet: check-generated junctions
	@test -f build/signoff/caelis/spec/values.csv || { echo "datasheet: run make signoff first" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) events --corner tt --out build/events
	$(PYTHON) tools/datasheet_plots.py --run build/signoff/caelis --events build/events \
	    --source "schematic, drawn core extracted" --output doc

# production trim: part N is mismatch sample N of the sign-off's trim runs at the trim condition (tt, VCM 1.1 V, from
# the offset_trimmed_stretch row), so make signoff must run first, as in make test; the tool reads the bench's own
# search back from those run folders and simulates only what they lack. The fuse file is written only when every part
# has a code, and then holds every part's row, rejected ones too (the tool exits non-zero on a reject)
TRIM_PARTS = 20
TRIM_RUN = build/signoff/caelis
trim: stale-fuses
	@test -d $(TRIM_RUN)/spec/trim || { echo "trim: $(TRIM_RUN) holds no run of the trim bench: run make signoff first" >&2; exit 1; }
	status=0; $(PYTHON) tools/production_trim.py --signoff $(TRIM_RUN) --condition "tt vcm=1.1" --parts $(TRIM_PARTS) \
	    --work build/trim/parts --output build/trim/fuses.csv -j $(JOBS) || status=$$?; \
	if [ -f build/trim/fuses.csv ]; then cat build/trim/fuses.csv; fi; \
	exit $$status

# first of trim's prerequisites, so that a failed one leaves no old fuse file behind
stale-fuses:
	rm -f build/trim/fuses.csv

# LONG SWEEPS, outside CI; each writes its record into doc/, failures too, and then fails if a row missed or a
# run gave no value

# 200 fixed-seed samples of the dac and offset benches at the trim condition, then 200 of the gain bench at
# fast_hot and VCM 0.95 V (mc-gain), both into one record
MC_RECORD = doc/monte-carlo.md
MC_COMMAND = $(SIGNOFF) sim $(CONFIG) dac offset --corner tt --samples 200 --at vcm=1.1 -j $(JOBS) --out build/mc
MC_TEXT = Schematic of the logic and the analog cells, with the drawn blocks extracted; tt, VCM 1.1 V, VDDA 1.2 V, \
    25 C. A run that gives no value is listed at the end; doc/failures/operating-point-from-scratch.md explains the one known.
mc: check-generated junctions
	@mkdir -p build
	status=0; $(MC_COMMAND) > build/mc.log 2>&1 || status=$$?; tail -n 30 build/mc.log; \
	$(PYTHON) tools/sweep_report.py --config $(CONFIG) --values build/mc/spec/values.csv --runs build/mc/spec/dac \
	    --log build/mc.log --by sample \
	    --title "Monte Carlo run of the trim DAC and the offset" --command "$(MC_COMMAND)" \
	    --text "$(MC_TEXT)" --output $(MC_RECORD) || exit 1; \
	$(MAKE) --no-print-directory mc-gain || status=1; \
	$(MAKE) --no-print-directory mc-trim || status=1; \
	exit $$status

# appends its section to MC_RECORD, so it runs alone only on a copy of the record
MC_GAIN_SAMPLES = 200
MC_GAIN_COMMAND = $(SIGNOFF) sim $(CONFIG) gain --corner fast_hot --samples $(MC_GAIN_SAMPLES) --at vcm=0.95 -j $(JOBS) \
    --out build/mc-gain
MC_GAIN_TEXT = Schematic of the logic and the analog cells, with the drawn blocks extracted; fast_hot (ff, 1.32 V, 105 C, \
    passives bcs), VCM 0.95 V, the corner and common mode with the largest systematic gain error. Mean and sigma are \
    over the mismatch samples; the worst also counts the run without mismatch.
mc-gain:
	@mkdir -p build
	status=0; $(MC_GAIN_COMMAND) > build/mc-gain.log 2>&1 || status=$$?; tail -n 10 build/mc-gain.log; \
	$(PYTHON) tools/sweep_report.py --config $(CONFIG) --values build/mc-gain/spec/values.csv \
	    --runs build/mc-gain/spec/gain --row gain_error_3sigma --log build/mc-gain.log --by sample --spread \
	    --title "Monte Carlo run of the gain" --command "$(MC_GAIN_COMMAND)" \
	    --text "$(MC_GAIN_TEXT)" --section --output $(MC_RECORD) || exit 1; \
	exit $$status

# appends its section to MC_RECORD, so it runs alone only on a copy of the record (MC_RECORD=build/scratch.md)
MC_TRIM_SAMPLES = 200
MC_TRIM_COMMAND = $(SIGNOFF) sim $(CONFIG) trim --corner fast_hot --samples $(MC_TRIM_SAMPLES) --at vcm=vdd -j $(JOBS) \
    --out build/mc-trim
MC_TRIM_TEXT = Schematic of the logic and the analog cells, with the drawn blocks extracted. Each part is trimmed at the \
    trim condition (tt, VCM 1.1 V, VDDA 1.2 V, 25 C, 5 mV) and read with its code held at fast_hot (ff, 1.32 V, 105 C, \
    passives bcs), VCM = VDDA, where the held correction drifted most before the DAC feed was made flat. Mean and \
    sigma are over the mismatch samples.
mc-trim:
	@mkdir -p build
	status=0; $(MC_TRIM_COMMAND) > build/mc-trim.log 2>&1 || status=$$?; tail -n 10 build/mc-trim.log; \
	$(PYTHON) tools/sweep_report.py --config $(CONFIG) --values build/mc-trim/spec/values.csv \
	    --row offset_trimmed --log build/mc-trim.log --by sample --spread \
	    --title "Monte Carlo run of the trimmed offset at fast_hot" --command "$(MC_TRIM_COMMAND)" \
	    --text "$(MC_TRIM_TEXT)" --section --output $(MC_RECORD) || exit 1; \
	exit $$status

# each block's benches at the crossings of the specification's ranges that the three sign-off corners leave out,
# for caelis with --samples 2 as in sim (each row's conditions, two samples where a row draws them, and two samples
# of each bench); the drawn blocks' rows draw no samples, and their decks have no supply, which signoff sim's own
# sample runs ask for, so they run without
CROSSINGS = ss_cold_bcs,ss_hot_wcs,ff_hot_low_bcs,ff_cold_high_bcs,ff_hot_high_wcs,sf_cold_wcs,sf_hot_bcs,sf_cold_bcs,sf_hot_wcs,fs_cold_wcs,fs_hot_bcs,fs_cold_bcs,fs_hot_wcs
CROSSING_RUNS = caelis:gain,offset,dac,stab,dacstab,supply,wake,step bdpair:cin nload:pole trimdac:gate
CROSSING_TEXT = Crossings as named in benches/crossings-caelis.toml; schematic with the drawn blocks extracted. Every \
    row of caelis and of the three drawn blocks was run at each crossing, also the rows that the specification sets at \
    the trim condition or at one corner (trim_range, trim_step, iq_on, iq_off, function_typ), which are shown here as \
    figures and judged only where the specification sets them.
crossings: check-generated junctions
	@mkdir -p build/crossings
	status=0; for run in $(CROSSING_RUNS); do \
	    config=$${run%%:*}; benches=$$(echo $${run#*:} | tr , ' '); \
	    samples=$$(test $$config = caelis && echo --samples 2); \
	    $(SIGNOFF) sim benches/crossings-$$config.toml $$benches --corner $(CROSSINGS) $$samples -j $(JOBS) \
	        --out build/crossings/$$config > build/crossings/$$config.log 2>&1 || status=1; \
	    tail -n 20 build/crossings/$$config.log; \
	done; \
	$(PYTHON) tools/sweep_report.py $(foreach config,caelis bdpair nload trimdac,--config benches/crossings-$(config).toml \
	    --values build/crossings/$(config)/spec/values.csv --log build/crossings/$(config).log) --by corner --every \
	    --title "Crossings" --command "make crossings (signoff sim benches/crossings-CONFIG.toml BENCHES --corner CROSSINGS, --samples 2 for caelis)" \
	    --text "$(CROSSING_TEXT)" \
	    --output doc/crossings.md || exit 1; \
	exit $$status

# the model bench once at tt and VCM 0.95 V for a parameter file, then the model alone: the transfer at every code
# (build/model/transfer.csv), the wake-up against input (build/model/wakeup.csv) and their pictures in doc/
MODEL_COMMAND = $(SIGNOFF) sim $(CONFIG) model --corner tt --at vcm=0.95 -j 2 --out build/model-records
# A missed row is written to build/model/rows.txt and the records are drawn all the same; an error stops here.
model-records: layout
	@mkdir -p build/model
	@status=0; $(MODEL_COMMAND) > build/model-records.log 2>&1 || status=$$?; \
	grep "^row " build/model-records.log > build/model/rows.txt || true; \
	if [ $$status -ne 0 ] && { grep -q "model: error:" build/model-records.log || ! grep -q ", missed" build/model/rows.txt \
	    || grep -Ev "^row [a-z_]+, (met|missed) " build/model/rows.txt; }; then \
	    tail -n 20 build/model-records.log; exit 1; \
	fi; \
	if grep -q ", missed" build/model/rows.txt; then echo "model-records: a row is missed (build/model/rows.txt)"; fi
	tail -n 5 build/model-records.log
	$(PYTHON) tools/model_records.py --parameters build/model-records/spec/model/tt_vcm_0.95/model_parameters.json \
	    --run "the model bench at tt, VCM 0.95 V (make model-records)" --records build/model --pictures doc
