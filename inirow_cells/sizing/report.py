"""Tables of the four-array sizing runs for doc/sizing.md."""
from __future__ import annotations

import json
from pathlib import Path

from . import grid


class ReportError(ValueError):
    pass


def read_json(path: Path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None


def code_figures(row: dict | None, codes=grid.CARRIES, top: int = 63) -> dict | None:
    """Sweep figures of one codes run, None when it failed or did not run."""
    if row is None or "figures" not in row:
        return None
    th = grid.thresholds(row["figures"], codes)
    return grid.sweep_figures(th, top)


def grid_figures(runs: dict[tuple, dict], codes=grid.CARRIES, top: int = 63
                 ) -> dict[str, dict | None]:
    """Figures at every grid point that an attempt's runs reached, by point name."""
    out = {}
    for p in grid.grid():
        key = ("codes", p.name)
        if key in runs:
            out[p.name] = code_figures(runs[key], codes, top)
    return out


def number(value, digits: int = 3) -> str:
    return "failed" if value is None else f"{value:.{digits}f}"


def grid_rows(figures: dict[str, dict | None], carries=(2, 4, 8, 16, 32)) -> list[str]:
    """One row a point: LSB, the carries, the largest and least step and the range."""
    lines = ["| point | LSB (mV) | " + " | ".join(f"{c - 1} to {c}" for c in carries)
             + " | largest step | least step | range (mV) |",
             "|---" * (5 + len(carries)) + "|"]
    for name, f in figures.items():
        if f is None:
            lines.append(f"| {name} | failed |" + " |" * (len(carries) + 3))
            continue
        lines.append(f"| {name} | {f['lsb']:.3f} | "
                     + " | ".join(number(f["carries"].get(c)) for c in carries)
                     + f" | {f['largest']:.3f} | {f['least']:.3f} | {f['range']:.1f} |")
    return lines


def time_step_rows(rows: list[dict], against: str = "fifth") -> tuple[list[str], float | None]:
    """Thresholds at the chosen settings and at a fifth (or another variant), by netlist, corner
    and code, and the largest difference. A failed run fails the comparison."""
    chosen, fine = {}, {}
    for row in rows:
        key = (row["netlist"], row["corner"], tuple(row["pair"]))
        if row["which"] == "chosen":
            chosen[key] = row.get("thresholds")
        elif row["which"] == against:
            fine[key] = row.get("thresholds")
    lines = ["| netlist | corner | code | threshold (mV) | a fifth of the step (mV) | difference (mV) |",
             "|---|---|---|---|---|---|"]
    worst = 0.0
    for key in sorted(chosen, key=lambda k: (k[0], k[1], k[2][0])):
        netlist, corner, pair = key
        a, b = chosen[key], fine.get(key)
        for code in pair:
            if a is None or b is None:
                lines.append(f"| {netlist} | {corner} | {code} | failed | failed | failed |")
                worst = None
                continue
            difference = a[str(code)] - b[str(code)]
            if worst is not None:
                worst = max(worst, abs(difference))
            lines.append(f"| {netlist} | {corner} | {code} | {a[str(code)]:.4f} "
                         f"| {b[str(code)]:.4f} | {difference:+.4f} |")
    return lines, worst


def figure(runs: dict[tuple, dict], key: tuple, name: str) -> float | None:
    row = runs.get(key)
    if row is None or "figures" not in row:
        return None
    return row["figures"].get(name)


def own_time_step(runs: dict[tuple, dict]) -> list[dict]:
    """A chosen design's time-step runs as rows of the shape time_step_rows reads."""
    rows = []
    for key, row in runs.items():
        if key[0] != "time_step":
            continue
        _, which, corner, pair = key
        codes = [int(c) for c in pair.split("_")]
        thresholds = None
        if "figures" in row:
            thresholds = {str(c): v for c, v in grid.thresholds(row["figures"], codes).items()}
        rows.append({"netlist": "candidate schematic", "which": which, "corner": corner,
                     "pair": codes, "thresholds": thresholds, "seconds": row["seconds"],
                     "cycles": row.get("cycles")})
    return rows
