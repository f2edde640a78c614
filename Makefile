# tilref: design code, benches and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/tilref.toml

.PHONY: main design function layout pictures unit signoff pending test clean

main: design function

design:
	$(PYTHON) -m design

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# drawn blocks, built from their Magic scripts into build/layout
LAYOUT_CELLS = tilref_core tilref_startup
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null

# layout pictures for the docs, KLayout in batch
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

pictures: $(LAYOUT_CELLS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@ --width 800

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
