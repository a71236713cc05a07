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


def summary_row(label: str, figures: dict[str, dict | None]) -> str:
    """Largest step and least range over the points run, with where, and the gate's verdict."""
    gate = grid.goes_forward(figures)
    lsb = {n: f["lsb"] for n, f in figures.items() if f}
    strongest = max(lsb, key=lsb.get) if lsb else None
    weakest = min(lsb, key=lsb.get) if lsb else None
    verdict = "yes" if gate["forward"] else "no"
    if len(figures) < len(grid.grid()):
        verdict += f" ({len(figures)} of {len(grid.grid())} points run)"
    return (f"| {label} | {number(gate['largest'])} ({gate['largest_at']}) "
            f"| {number(lsb.get(strongest))} ({strongest}) | {number(lsb.get(weakest))} ({weakest}) "
            f"| {number(gate['range'], 1)} ({gate['range_at']}) | {verdict} |")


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


def seconds_a_cycle(rows: list[dict], netlist: str, which: str) -> float | None:
    """CPU seconds a clock cycle of the comparison's runs, less the 5 s of the kit's models."""
    picked = [row for row in rows if row["netlist"] == netlist and row["which"] == which
              and row.get("cycles")]
    if not picked:
        return None
    return sum(row["seconds"] - 5 for row in picked) / sum(row["cycles"] for row in picked)


def simulated_over(figures: dict[str, dict | None]) -> dict:
    """The simulated counterparts of the hand table's fixed-ratio columns, over the points run."""
    done = {n: f for n, f in figures.items() if f}
    if not done:
        return {}
    lsb = {n: f["lsb"] for n, f in done.items()}
    largest = {n: abs(f["largest"]) for n, f in done.items()}
    span = {n: f["range"] for n, f in done.items()}
    return {"lsb_strongest_mv": max(lsb.values()), "lsb_weakest_mv": min(lsb.values()),
            "largest_step_mv": max(largest.values()), "range_least_mv": min(span.values())}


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


def failures(runs_by_attempt: dict[str, dict[tuple, dict]], time_step: list[dict]) -> list[str]:
    out = []
    for label, runs in runs_by_attempt.items():
        for key, row in runs.items():
            if "error" in row:
                out.append(f"- {label}, {' '.join(key)}: {row['error']}")
    for row in time_step:
        if row.get("error"):
            out.append(f"- time step, {row['netlist']} {row['which']} {row['corner']} "
                       f"{row['pair']}: {row['error']}")
    return out


# What the gate asks of the LSB's spread

def spread(figures: dict[str, dict | None]) -> dict:
    """The largest step over the LSB at the point of least range, and the most that the gate
    allows there: that point's range over its LSB, over the least range a largest step needs.
    The spread is within its allowance exactly when the candidate's ratio holds the gate."""
    done = {n: f for n, f in figures.items() if f}
    if not done:
        raise ReportError("no point to take the spread from")
    least = min(done, key=lambda n: done[n]["range"])
    largest = max(done, key=lambda n: abs(done[n]["largest"]))
    weak = done[least]
    if weak["lsb"] <= 0:
        raise ReportError(f"{least}: LSB {weak['lsb']} mV is not a step up")
    return {"spread": abs(done[largest]["largest"]) / weak["lsb"],
            "allowed": weak["range"] / weak["lsb"] / (grid.RANGE_LIMIT / grid.STEP_LIMIT),
            "largest_at": largest, "least_at": least}


def lsb_table(lsb: dict[str, float | None]) -> list[str]:
    """LSB (mV) a process row and a supply and temperature column, over the whole grid. A point
    given as None failed, a point not given was not run."""
    columns = [(v, t) for v in grid.SUPPLIES for t in grid.TEMPERATURES]
    lines = ["| process | " + " | ".join(f"{v:g} V, {t:g} C" for v, t in columns) + " |",
             "|---" * (1 + len(columns)) + "|"]
    for process in grid.PROCESSES:
        names = [grid.point_name(process, v, t) for v, t in columns]
        lines.append(f"| {process} | " + " | ".join(
            number(lsb[n]) if n in lsb else "not run" for n in names) + " |")
    return lines
