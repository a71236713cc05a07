# inirow-cells

Matched analog layout primitives on SKY130, drawn with `klayout.db` from the 1.8 V devices
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only, and the blocks built from them.
The first block is a trimmed StrongARM comparator for calibrated comparator arrays. Its
specification is the locked `signoff/comparator.limits.toml`, and what is not met yet stands in
`signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | builds every layout (`build/gds/`), schematic (`build/spice/`) and bench deck (`build/benches/`) from source and runs the sign-off |
| `make test` | the test command: layouts, schematics, benches, `make check-guard-ring`, `make check-fingers`, pytest, then `signoff run signoff/comparator.toml` |

Other targets are `layouts`, `netlists`, `benches`, `check-guard-ring`, `check-fingers`,
`pytest`, `signoff`, `pending` and `clean`. Five more run outside CI.

| command | does |
|---|---|
| `make pair-mismatch` | cc_pair's offset over 100 seeded mismatch samples on the schematic and on the extracted netlist, in `doc/reports/pair_mismatch.md` |
| `make sizing` | the seven-bit candidates on the schematic over the grid, their hand figures and the report, in `doc/sizing.md` |
| `make layout-offset` | the extracted wiring capacitance of XP, XN, OP and ON, and the offset that the layout adds, in `doc/reports/layout_offset.md` |
| `make energy-anatomy` | the comparator's energy a decision at tt by supply and by part, at code 0 and the top code on the schematic and the extracted cell, beside C V^2 by hand, in `doc/reports/energy_anatomy.md` |
| `make picture` | `doc/trimmed_comparator.png`, drawn from the comparator's GDS |

CI is `.ci/run`, which installs what the project uses, runs `make test` and prints
`signoff/pending`.

## Tools it needs

We sign off with `signoff`, the sign-off command on this machine. It runs DRC in KLayout and
Magic, LVS with Magic and netgen, extraction, the specification's benches and the faults. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every
failure is on `signoff/pending`.

Besides it we need Python 3.11 with jinja2, numpy, scipy, klayout, pytest and pytest-xdist
(`pyproject.toml`), ngspice, SKY130A under `$PDK_ROOT`, GNU make and patch.

## Cells

Each cell is drawn and netlisted from one design object in `inirow_cells/cells.py`. Schematics
are written one instance a finger, as extraction gives them, because the kit's mismatch model
ignores `m`. Rule values live in `inirow_cells/tech.py`, each named by its rule.

| cell | file | what |
|---|---|---|
| `cc_pair` | `inirow_cells/primitives/cc_pair.py` | common-centroid nfet pair A B B A, 4 fingers of 1 x 0.15 um a device, end dummies |
| `moscap_array` | `inirow_cells/primitives/moscap_array.py` | 6-bit binary nfet MOS-capacitor array, common-centroid, with dummies |
| `guard_ring` | `inirow_cells/primitives/guard_ring.py` | p+ ring around an nfet, n+ ring in n-well around a pfet |
| `cc_pair_imbalanced` | as cc_pair | dW/W = 0.2 |
| `cc_pair_p` | as cc_pair | pfet pair in an n+ ring |
| `cc_pair_8f` | as cc_pair | 8 fingers a device |
| `moscap_array_4b` | as moscap_array | 4 bits |

The last four are variants that pytest draws, signed off beside the sign-off sizes so that a
size we test is also clean in DRC and LVS.

## The comparator

`trimmed_comparator` (`inirow_cells/blocks/comparator.py`, placed by `comparator_layout.py`) is a
StrongARM latch with an nfet input pair, four 6-bit nfet MOS-capacitor trim arrays on XP, XN, OP
and ON, an inverter on every trim line, and an SR latch on the outputs. Its sizes are numbers in
`inirow_cells/sizes.py`. The block turns them into rows of fingers, and the layout and
the schematic are both made from those rows, so each schematic instance carries the diffusion
drawn beside its gate. The hand equations are in `inirow_cells/sizing/comparator.py`, on device
figures that `inirow_cells/sizing/kit_devices.py` takes from the kit's models at each corner.
The layout, its floorplan and the sizes revised on the extracted cell are described in
`doc/layout.md`, with a picture that `make picture` draws from the GDS.

The next design (`FOUR_ARRAYS` in the same file) has seven trim bits, codes -127 to 127 on
`tp[6:0]` and `tn[6:0]`. Every bit k drives 2^k units on its side's X node and 2^k on its O node.
The X units are pfets on complement lines and the O units nfets, both of the least size. It was
chosen on the schematic over the 45 points of the grid (`make sizing`, `doc/sizing.md`). It is
not laid out yet, because the generator draws no pfet array, so CI still signs off the six-bit
cell. The six-bit study (`doc/reports/sizing_six_bits.md`) shows why six bits could not hold the
step and the range together.

Imports run one way. The sizes and the bench conditions (`inirow_cells/conditions.py`) are at
the bottom, then drawing, primitives, blocks and the list of cells. The sizing folder (hand
equations, the grid and the seven-bit candidates) stands above the blocks, with the builders,
checks and studies on top. The benches take what they need from the built netlist.
`tests/test_house.py` holds that order.

| port | what |
|---|---|
| `VDD`, `VSS` | supply |
| `CLK` | high evaluates, low resets |
| `INP`, `INN` | inputs, common mode 0.9 V, driven from low and equal source impedances |
| `OUTP`, `OUTN` | SR latch outputs, OUTP high when INP - INN is above the threshold |
| `tp[5:0]`, `tn[5:0]` | trim bits, high loads the P or the N side; code c > 0 on tp raises the threshold |

Every figure is measured with ideal sources on both inputs. The clock's rising edge kicks charge
back into the inputs, so the threshold moves with each input's source resistance.

The benches (`inirow_cells/benches/templates/`) find a threshold by bisection over one-cycle
transients with a full bracket of +/-95.6 mV, each cycle stopped once it has decided. trim_sweep
searches each code outward from a predicted step until the decision turns, and checks the search
against the full bracket at three codes on every run. `doc/benches.md` describes both.
`tests/cases/behavioural_comparator.spice` is a behavioural stand-in that the bench tests run the
same decks on.

## Documents

The review findings and the tests or runs that cover them are in `doc/design_review.rst`. The
sizing study is `doc/sizing.md`, the layout is described in `doc/layout.md`, run times are in
`doc/budget.md`, and reports of runs outside CI are in `doc/reports/`.
