# tilref: design code, benches and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/tilref.toml

.PHONY: main design function trim300 layout unit signoff pending test clean

main: design function

design:
	$(PYTHON) -m design

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# trim error over 300 mismatch samples at tt, recorded in doc/trim_mismatch.rst
TRIM300 = build/trim300
TRIM300_COMMAND = $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 300 -j 2

trim300:
	rm -rf $(TRIM300) $(TRIM300).txt
	mkdir -p build
	$(TRIM300_COMMAND) --out $(TRIM300) > $(TRIM300).txt
	cat $(TRIM300).txt
	$(PYTHON) -m tilref.mismatch_record $(TRIM300)/spec/trim $(TRIM300).txt --samples 300 \
		--command "$(TRIM300_COMMAND)" --out doc/trim_mismatch.rst

# drawn blocks, built from their Magic scripts into build/layout
LAYOUT_CELLS = tilref_core tilref_startup
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

pending:
	@echo "signoff/pending (open rows):"
	@cat signoff/pending

signoff:
	$(SIGNOFF) run $(CONFIG)

# unit tests, the open list, then the whole sign-off, whose verdict is the last line
test: unit pending signoff

clean:
	rm -rf build spec
