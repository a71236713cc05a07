"""Build layouts and schematics of the project's cells.

    python3 -m inirow_cells.build layouts  [--out build] [--design FILE.json]
    python3 -m inirow_cells.build netlists [--out build] [--design FILE.json]

layouts writes OUT/gds/CELL.gds and OUT/gds/CELL.rings.json (the rings the cell declares, read
by the guard-ring check); netlists writes OUT/spice/CELL.spice. A design file maps cell names
to changed parameters, e.g. {"cc_pair": {"w": 2.0}}. Every cell is drawn in memory first: a
design that cannot be drawn stops the build with its reason, and nothing is written.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
from pathlib import Path

from . import DesignError
from .cells import CELLS
from .netlist.render import render_cell


def designs(design_file: str | None) -> dict:
    cells = dict(CELLS)
    if design_file:
        try:
            changes = json.loads(Path(design_file).read_text())
        except (OSError, ValueError) as err:
            raise DesignError(f"design file {design_file}: {err}") from None
        if not isinstance(changes, dict):
            raise DesignError(f"design file {design_file}: not a table of cells")
        for name, params in changes.items():
            if name not in cells or not isinstance(params, dict):
                raise DesignError(f"design file {design_file}: unknown cell {name!r}")
            fields = {f.name for f in dataclasses.fields(cells[name])}
            bad = set(params) - fields
            if bad:
                raise DesignError(f"{name}: unknown parameter(s) {', '.join(sorted(bad))}")
            cells[name] = dataclasses.replace(cells[name], **params)
    return cells


def build(what: str, out: Path, design_file: str | None = None) -> list[Path]:
    cells = designs(design_file)
    if what == "layouts":
        drawn = {name: d.draw() for name, d in cells.items()}
        written = []
        for name, (cv, rings) in drawn.items():
            gds = out / "gds" / f"{name}.gds"
            cv.write(gds)
            decl = out / "gds" / f"{name}.rings.json"
            decl.write_text(json.dumps({"cell": name, "rings": [r.declaration() for r in rings]},
                                       indent=1) + "\n")
            written += [gds, decl]
        return written
    if what == "netlists":
        text = {name: render_cell(d) for name, d in cells.items()}
        written = []
        for name, t in text.items():
            p = out / "spice" / f"{name}.spice"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(t)
            written.append(p)
        return written
    raise DesignError(f"nothing to build called {what!r}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m inirow_cells.build")
    ap.add_argument("what", choices=["layouts", "netlists"])
    ap.add_argument("--out", default="build")
    ap.add_argument("--design")
    a = ap.parse_args(argv)
    try:
        for p in build(a.what, Path(a.out), a.design):
            print(p)
    except (DesignError, TypeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
