"""Guard-ring check: every ring a cell declares is present and closed around what it guards.

    python3 -m inirow_cells.checks.guard_ring build/gds

For each CELL.rings.json in the folder (written by the layout build from the cell's design),
reads CELL.gds with klayout.db and, for each declared ring, merges the ring's tap: tap AND psdm
for a p+ ring, tap AND nsdm AND nwell for an n+ ring. The ring is closed when one merged
polygon has a hole that holds the whole guarded box. Prints one line a ring, "guard ring
closed" or "guard ring open", and exits 1 when a ring is open or absent, or when anything it
needs is missing or unreadable (it never passes what it could not check).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as kdb

from ..tech import layer

RING_LAYERS = {"p": ("tap", "psdm"), "n": ("tap", "nsdm", "nwell")}


class CheckError(Exception):
    pass


def read_declaration(path: Path) -> tuple[str, list[dict]]:
    try:
        data = json.loads(path.read_text())
        cell = data["cell"]
        rings = data["rings"]
        for r in rings:
            if r["kind"] not in RING_LAYERS:
                raise ValueError(f"ring kind {r['kind']!r}")
            g = [float(v) for v in r["guards"]]
            if len(g) != 4 or not (g[0] < g[2] and g[1] < g[3]):
                raise ValueError(f"guarded box {r['guards']!r}")
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise CheckError(f"{path}: unreadable ring declaration ({err})") from None
    if not isinstance(cell, str) or not isinstance(rings, list):
        raise CheckError(f"{path}: unreadable ring declaration")
    return cell, rings


def read_top(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    if not gds.is_file():
        raise CheckError(f"{gds}: no such layout")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as err:
        raise CheckError(f"{gds}: unreadable layout ({str(err).splitlines()[0]})") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds}: {len(tops)} top cells, not one")
    return ly, tops[0]


def region(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    ln, dt = layer(name)
    idx = ly.find_layer(ln, dt)
    if idx is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(idx))


def ring_closed(ly: kdb.Layout, top: kdb.Cell, kind: str, guards: list[float]) -> tuple[bool, str]:
    """(closed, reason) for one declared ring."""
    names = RING_LAYERS[kind]
    tap = region(ly, top, names[0])
    for n in names[1:]:
        tap = tap & region(ly, top, n)
    tap.merge()
    if tap.is_empty():
        return False, f"no {kind}+ tap drawn"
    g = kdb.Region(kdb.DBox(*guards).to_itype(ly.dbu))
    if not (g & tap).is_empty():
        return False, f"the {kind}+ tap crosses the guarded box"
    for poly in tap.each():
        for h in range(poly.holes()):
            hole = kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
            if (g - hole).is_empty():
                return True, f"{kind}+ ring closed around the guarded box"
    return False, f"no closed {kind}+ tap around the guarded box"


def check_cell(decl: Path) -> list[tuple[bool, str]]:
    cell, rings = read_declaration(decl)
    if not rings:
        raise CheckError(f"{decl}: declares no ring")
    ly, top = read_top(decl.with_name(f"{cell}.gds"))
    out = []
    for r in rings:
        ok, why = ring_closed(ly, top, r["kind"], [float(v) for v in r["guards"]])
        out.append((ok, f"{cell}: {r['kind']} ring on {r.get('net', '?')}: {why}"))
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m inirow_cells.checks.guard_ring GDS_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    decls = sorted(folder.glob("*.rings.json"))
    if not decls:
        print(f"guard ring open: no ring declaration in {folder} (nothing was checked)")
        return 1
    failed = 0
    for d in decls:
        try:
            results = check_cell(d)
        except CheckError as err:
            print(f"guard ring open: {err}")
            failed += 1
            continue
        for ok, text in results:
            print(f"guard ring {'closed' if ok else 'open'}: {text}")
            failed += not ok
    print(f"{len(decls)} cells checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
