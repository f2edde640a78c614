# tilref: design code, benches and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/tilref.toml

.PHONY: main design function model trim300 layout pictures plots datasheet-rows crossings modes drift-split unit signoff pending test clean

main: design function

design:
	$(PYTHON) -m design

function: layout model
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# Verilog-A model of the outputs, compiled for ngspice's OSDI
OPENVAF ?= openvaf

model: build/model/tilref.osdi

build/model/tilref.osdi: model/tilref.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# trim error over 300 mismatch samples at tt, recorded in doc/trim_mismatch.rst
# The record is written even when rows miss, and the sim's status is returned after it.
TRIM300 = build/trim300
TRIM300_COMMAND = $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 300 -j 2

trim300: layout model
	rm -rf $(TRIM300) $(TRIM300).txt
	mkdir -p build
	@status=0; $(TRIM300_COMMAND) --out $(TRIM300) > $(TRIM300).txt || status=$$?; \
	cat $(TRIM300).txt; \
	$(PYTHON) -m tilref.mismatch_record $(TRIM300)/spec/trim $(TRIM300).txt --samples 300 \
		--command "$(TRIM300_COMMAND)" --out doc/trim_mismatch.rst || exit 1; exit $$status

# drawn blocks, built from their Magic scripts into build/layout
LAYOUT_CELLS = tilref_core tilref_startup tilref_mirror tilref_trim
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.merged.spice)

build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null

# signoff's extraction of each drawn leaf with its parallel fingers merged, which every
# deck simulates
build/layout/%.merged.spice: build/layout/%.gds tilref/merge.py
	$(SIGNOFF) extract -D merged= signoff/$*.toml $* --to build/layout/magic
	$(PYTHON) -m tilref.merge build/layout/magic/$*.spice $@

# layout pictures for the docs, KLayout in batch
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

pictures: $(LAYOUT_CELLS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@ --width 800

# datasheet plots in doc/, from benches on the extracted core and start-up
PLOTS_JOBS ?= 2

plots: pictures model
	$(PYTHON) -m tilref.plots -j $(PLOTS_JOBS) --out build/plots

# datasheet figure tables from the values.csv of one or two runs, each with its label
ROWS_EXTRACTED ?= build/signoff/tilref/spec/values.csv
ROWS_EXTRACTED_LABEL ?=
ROWS_SCHEMATIC ?=
ROWS_SCHEMATIC_LABEL ?=

datasheet-rows:
	$(PYTHON) -m tilref.datasheet_tables --run "$(ROWS_EXTRACTED)" "$(ROWS_EXTRACTED_LABEL)" \
		$(if $(ROWS_SCHEMATIC),--run "$(ROWS_SCHEMATIC)" "$(ROWS_SCHEMATIC_LABEL)") --out doc/datasheet_rows.rst

# records outside CI, written to build/ and quoted in doc/corners.rst
CROSSING_CORNERS = ss_cold,ff_lowv,ff_hot_lowr,ss_highr,ss_hot,ff_cold_lowr,tt_lowr,tt_highr
CROSSING_BENCHES = function trim drift compliance compliance_source startup_ramp1us startup_collapse startup_idle

crossings: layout model
	mkdir -p build
	$(SIGNOFF) sim design/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
		--out build/crossings > build/crossings.txt 2>&1; status=$$?; cat build/crossings.txt; exit $$status

# mode changes and branch switching at every crossing, with none disabled and with branch 2
# disabled
MODE_BENCHES = startup_pd_glitch startup_pd startup_ramp1us startup_ramp100us

# A missed row makes signoff sim exit non-zero, so every run is made before the status.
# Two --at options run every combination of their values.
modes: layout model
	mkdir -p build
	@status=0; \
	$(SIGNOFF) sim design/crossings.toml enable --corner $(CROSSING_CORNERS) --at switched=1,2,3 \
		--samples 0 -j 4 --out build/modes_enable > build/modes_enable.txt 2>&1 || status=1; \
	cat build/modes_enable.txt; \
	$(SIGNOFF) sim design/crossings.toml enable --corner $(CROSSING_CORNERS) --at switched=1,3 \
		--at disabled=2 --samples 0 -j 4 --out build/modes_enable_disabled \
		> build/modes_enable_disabled.txt 2>&1 || status=1; \
	cat build/modes_enable_disabled.txt; \
	$(SIGNOFF) sim design/crossings.toml $(MODE_BENCHES) --corner $(CROSSING_CORNERS) --at disabled=0,2 \
		--samples 0 -j 4 --out build/modes > build/modes.txt 2>&1 || status=1; \
	cat build/modes.txt; exit $$status

drift-split: layout model
	mkdir -p build
	$(PYTHON) -m design.drift_split > build/drift_split.txt 2>&1; status=$$?; cat build/drift_split.txt; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

pending:
	@echo "signoff/pending (open rows):"
	@cat signoff/pending

# every configuration in signoff/, the drawn blocks' included; all run before the verdict
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout model
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# layouts, the model, unit tests, the open list, then every sign-off configuration
test: layout model unit pending signoff

clean:
	rm -rf build spec
