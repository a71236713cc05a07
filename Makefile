# inirow-cells: build every layout and schematic from source, check, sign off.
PYTHON ?= python3
BUILD  := build

.PHONY: all layouts netlists check-guard-ring pytest test signoff pending clean

all: layouts netlists signoff

layouts:
	$(PYTHON) -m inirow_cells.build layouts --out $(BUILD)

netlists:
	$(PYTHON) -m inirow_cells.build netlists --out $(BUILD)

check-guard-ring: layouts
	$(PYTHON) -m inirow_cells.checks.guard_ring $(BUILD)/gds

pytest:
	$(PYTHON) -m pytest -q tests

test: layouts netlists check-guard-ring pytest signoff

signoff: layouts netlists
	signoff run signoff/comparator.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
