# inirow-cells

Matched analog layout primitives on SKY130 (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`
only), drawn with `klayout.db`, and the blocks built from them; the first block is a trimmed
StrongARM comparator for calibrated comparator arrays. The specification is
`signoff/comparator.limits.toml` (locked); what is not met yet is `signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | builds every layout (`build/gds/`) and schematic (`build/spice/`) from source and runs the sign-off |
| `make test` | the test command: layouts, schematics, `make check-guard-ring`, pytest, then `signoff run signoff/comparator.toml` |

Other targets: `layouts`, `netlists`, `check-guard-ring`, `pytest`, `signoff`, `pending`, `clean`.
CI is `.ci/run`: it installs what the project uses, runs `make test` and prints `signoff/pending`.

## Tools it needs

- `signoff`, the sign-off command on this machine (DRC in KLayout and Magic, LVS with Magic and
  netgen, extraction, the specification's benches, the faults). Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.
- Python 3.11 with jinja2, numpy, scipy, klayout and pytest (`pyproject.toml`); SKY130A under
  `$PDK_ROOT`; GNU make and patch.

## Cells

| cell | file | what |
|---|---|---|
| `cc_pair` | `inirow_cells/primitives/cc_pair.py` | common-centroid pair A B B A, end dummies, imbalance dW/W |
| `moscap_array` | `inirow_cells/primitives/moscap_array.py` | 6-bit binary nfet MOS-capacitor array |
| `guard_ring` | `inirow_cells/primitives/guard_ring.py` | p+ ring (nfet inside), n+ ring in n-well (pfet inside) |

Each is drawn and netlisted from one design object (`inirow_cells/cells.py` holds the sign-off
sizes). Layout rule values live in `inirow_cells/tech.py`, each named by its rule.
Review findings and the tests that cover them: `docs/review.md`. Run times: `docs/budget.md`.
