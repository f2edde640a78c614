# tilref: design code, benches and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/tilref.toml

.PHONY: main design function unit signoff pending test clean

main: design function

design:
	$(PYTHON) -m design

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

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
