"""Finger check: one kit instance a drawn gate finger, and no instance with m=."""
from __future__ import annotations

import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from ..cells import CELLS
from ..tech import DEVICES, layer
from .guard_ring import CheckError, read_top

KIND_OF_MODEL = {spec["model"]: kind for kind, spec in DEVICES.items()}
MULTIPLIER = re.compile(r"(?i)(^|\s)m\s*=")


def logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise CheckError("a continuation line with nothing to continue")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_subcircuits(path: Path) -> dict[str, list[list[str]]]:
    """Instance lines of every subcircuit in a SPICE file, split into fields."""
    if not path.is_file():
        raise CheckError(f"{path}: no such schematic")
    subcircuits: dict[str, list[list[str]]] = {}
    current = None
    for line in logical_lines(path.read_text(errors="replace")):
        fields = line.split()
        head = fields[0].lower()

        if head == ".subckt" and current is None and len(fields) >= 2:
            current = fields[1]
            subcircuits[current] = []
        elif head == ".ends" and current is not None:
            current = None
        elif head.startswith("x") and current is not None and len(fields) >= 2:
            if MULTIPLIER.search(line):
                raise CheckError(f"{path}: {fields[0]} carries m=; write one instance a finger")
            subcircuits[current].append(fields)
        else:
            raise CheckError(f"{path}: unparsed line {line[:60]!r}")
    if current is not None:
        raise CheckError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def instance_counts(path: Path, cell: str) -> Counter:
    """Kit instances of each device kind in `cell`, own subcircuits flattened."""
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise CheckError(f"{path}: no subcircuit {cell}")

    def count(name: str, stack: tuple[str, ...]) -> Counter:
        if name in stack:
            raise CheckError(f"{path}: subcircuit {name} instantiates itself")
        total: Counter = Counter()
        for fields in subcircuits[name]:
            model = [f for f in fields[1:] if "=" not in f][-1:]
            if not model:
                raise CheckError(f"{path}: {fields[0]} names no subcircuit")
            if model[0] in KIND_OF_MODEL:
                total[KIND_OF_MODEL[model[0]]] += 1
            elif model[0] in subcircuits:
                total += count(model[0], stack + (name,))
            else:
                raise CheckError(f"{path}: {fields[0]} instantiates unknown {model[0]}")
        return total

    return count(cell, ())


def finger_counts(gds: Path) -> Counter:
    """Gate fingers (poly over diffusion) of each device kind, the layout flattened."""
    ly, top = read_top(gds)

    def region(name: str) -> kdb.Region:
        index = ly.find_layer(*layer(name))
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index))

    gates = (region("poly") & region("diff")).merged()
    well = region("nwell")
    p_gates = gates.interacting(well)
    n_gates = gates.not_interacting(well)
    return Counter({"n": n_gates.count(), "p": p_gates.count()})


def check_cell(gds: Path, spice: Path, cell: str) -> str:
    drawn = finger_counts(gds)
    written = instance_counts(spice, cell)
    if not drawn and not written:
        raise CheckError(f"{cell}: no device drawn or written")
    summary = ", ".join(f"{k} {written[k]} written, {drawn[k]} drawn" for k in sorted(DEVICES))
    if drawn != written:
        raise CheckError(f"{cell}: counts differ, {summary}")
    return f"{cell}: {summary}"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m inirow_cells.checks.fingers GDS_FOLDER SPICE_FOLDER",
              file=sys.stderr)
        return 2
    gds_folder, spice_folder = Path(argv[0]), Path(argv[1])
    schematics = sorted(spice_folder.glob("*.spice"))
    if not schematics:
        print(f"fingers differ: no schematic in {spice_folder}")
        return 1
    failed = compared = 0
    for spice in schematics:
        cell = spice.stem
        compared += 1
        try:
            print("fingers match: " + check_cell(gds_folder / f"{cell}.gds", spice, cell))
        except CheckError as err:
            print(f"fingers differ: {err}")
            failed += 1
    print(f"{compared} cells checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
