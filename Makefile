# inirow-cells: build every layout and schematic from source, check, sign off
PYTHON ?= python3
BUILD  := build

.PHONY: all layouts netlists benches check-guard-ring check-fingers pytest test signoff pending \
        pair-mismatch sizing picture layout-offset energy-anatomy clean

all: layouts netlists benches signoff

layouts:
	$(PYTHON) -m inirow_cells.build layouts --out $(BUILD)

netlists:
	$(PYTHON) -m inirow_cells.build netlists --out $(BUILD)

benches: netlists
	$(PYTHON) -m inirow_cells.benches.render --out $(BUILD)/benches

check-guard-ring: layouts
	$(PYTHON) -m inirow_cells.checks.guard_ring $(BUILD)/gds

check-fingers: layouts netlists
	$(PYTHON) -m inirow_cells.checks.fingers $(BUILD)/gds $(BUILD)/spice

# One pytest worker a core, each file on one worker so that its ngspice runs are made once
WORKERS ?= $(shell nproc)

pytest:
	$(PYTHON) -m pytest -q -n $(WORKERS) --dist loadfile tests

test: layouts netlists benches check-guard-ring check-fingers pytest signoff

signoff: layouts netlists benches
	signoff run signoff/comparator.toml

# Outside CI: cc_pair's offset over 100 seeded samples, schematic against extracted
pair-mismatch: layouts netlists
	signoff extract signoff/comparator.toml cc_pair --to $(BUILD)/extracted
	$(PYTHON) -m inirow_cells.studies.pair_mismatch --samples 100 \
	  --schematic $(BUILD)/spice/cc_pair.spice --extracted $(BUILD)/extracted/cc_pair.spice \
	  --out $(BUILD)/studies/pair_mismatch --report doc/reports/pair_mismatch.md

# Outside CI: the seven-bit candidates on the schematic over the grid, the hand figures and the
# report. Finished runs are kept, so a second call redoes only the hand figures and the report.
sizing:
	$(PYTHON) -m inirow_cells.sizing.seven_bits all --out $(BUILD)/sizing/seven_bits --report doc/sizing.md

# The comparator's layout for the documents, under their 300 KB limit
picture: layouts
	$(PYTHON) -m inirow_cells.views.picture $(BUILD)/gds/trimmed_comparator.gds doc/trimmed_comparator.png

# Outside CI: wiring capacitance of XP XN OP ON, and the threshold at code 0 extracted against
# schematic at tt
layout-offset: layouts netlists
	signoff extract signoff/comparator.toml trimmed_comparator --to $(BUILD)/extracted
	$(PYTHON) -m inirow_cells.studies.layout_offset \
	  --schematic $(BUILD)/spice/trimmed_comparator.spice \
	  --extracted $(BUILD)/extracted/trimmed_comparator.spice \
	  --out $(BUILD)/studies/layout_offset --report doc/reports/layout_offset.md

# Outside CI: energy a decision at tt by supply and by part, at code 0 and the top code, on the
# schematic and the extracted cell, beside C V^2 by hand
energy-anatomy: layouts netlists benches
	signoff extract signoff/comparator.toml trimmed_comparator --to $(BUILD)/extracted
	$(PYTHON) -m inirow_cells.studies.energy_anatomy \
	  --schematic $(BUILD)/spice/trimmed_comparator.spice \
	  --extracted $(BUILD)/extracted/trimmed_comparator.spice \
	  --out $(BUILD)/studies/energy_anatomy --report doc/reports/energy_anatomy.md --workers 2

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
