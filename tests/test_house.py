"""The package's imports run downward only: numbers, drawing, primitives, blocks, cells, runners."""
import ast
from pathlib import Path

import pytest

from conftest import ROOT

# Level of each module by name prefix, the longest prefix deciding. An import may reach its own
# level or a lower one, never a higher one.
LEVELS = {
    "inirow_cells": 0, "inirow_cells.tech": 0, "inirow_cells.conditions": 0,
    "inirow_cells.sizes": 0, "inirow_cells.revision": 0,
    "inirow_cells.draw": 1, "inirow_cells.netlist": 1,
    "inirow_cells.primitives": 2, "inirow_cells.benches": 2,
    "inirow_cells.blocks": 3,
    # the hand equations read the block's rows for the diffusion on each node
    "inirow_cells.cells": 4, "inirow_cells.sizing": 4,
    "inirow_cells.build": 5, "inirow_cells.checks": 5, "inirow_cells.views": 5,
    "inirow_cells.studies": 5,
}


def module_name(path: Path, root: Path = ROOT) -> str:
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(path: Path, known: set[str], root: Path = ROOT) -> set[str]:
    """Project modules that a file imports anywhere in it, functions included."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")
                anchor = anchor[:len(anchor) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [f"{base}.{alias.name}" for alias in node.names] + [base]
        else:
            continue
        for target in targets:
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                out.add(target)
    return out


def graph(root: Path = ROOT) -> dict[str, set[str]]:
    files = {module_name(p, root): p for p in (root / "inirow_cells").rglob("*.py")}
    return {name: imports(path, set(files), root) for name, path in files.items()}


def level(name: str) -> int:
    prefixes = [p for p in LEVELS if name == p or name.startswith(p + ".")]
    if not prefixes:
        raise KeyError(f"{name} has no level in LEVELS")
    return LEVELS[max(prefixes, key=len)]


def circle(edges: dict[str, set[str]]) -> list[str]:
    """One import circle, or an empty list."""
    state: dict[str, int] = {}
    path: list[str] = []

    def visit(node: str) -> list[str]:
        state[node] = 1
        path.append(node)
        for nxt in sorted(edges.get(node, ())):
            if state.get(nxt) == 1:
                return path[path.index(nxt):] + [nxt]
            if nxt not in state:
                found = visit(nxt)
                if found:
                    return found
        state[node] = 2
        path.pop()
        return []

    for node in sorted(edges):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return []


def upward(edges: dict[str, set[str]]) -> list[str]:
    return sorted(f"{a} -> {b}" for a, targets in edges.items() for b in targets
                  if level(b) > level(a))


def test_no_import_circle():
    assert circle(graph()) == []


def test_no_import_runs_up():
    assert upward(graph()) == []


def test_design_numbers_import_nothing_of_the_project():
    assert graph()["inirow_cells.sizes"] == set()


def test_blocks_and_cells_read_no_sizing_module():
    below = ("inirow_cells.draw", "inirow_cells.netlist", "inirow_cells.primitives",
             "inirow_cells.benches", "inirow_cells.blocks", "inirow_cells.cells")
    for name, targets in graph().items():
        if name.startswith(below):
            assert not {t for t in targets if t.startswith("inirow_cells.sizing")}, name


def test_benches_read_no_cells_or_blocks():
    for name, targets in graph().items():
        if name.startswith("inirow_cells.benches"):
            assert not {t for t in targets if t.startswith(("inirow_cells.cells",
                                                            "inirow_cells.blocks"))}, name


def test_a_circle_and_an_upward_import_are_found(tmp_path):
    # a small package where blocks imports cells and cells imports blocks
    package = tmp_path / "inirow_cells"
    (package / "blocks").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "blocks" / "__init__.py").write_text("")
    (package / "blocks" / "comparator.py").write_text("def f():\n    from ..cells import X\n")
    (package / "cells.py").write_text("from .blocks.comparator import f\nX = 1\n")
    edges = graph(tmp_path)
    assert circle(edges)[0] in ("inirow_cells.blocks.comparator", "inirow_cells.cells")
    assert upward(edges) == ["inirow_cells.blocks.comparator -> inirow_cells.cells"]


def test_a_module_without_a_level_fails():
    with pytest.raises(KeyError):
        level("elsewhere.module")
