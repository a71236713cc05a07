"""Search by hand for a fixed-ratio four-array design that holds the grid's gate in time."""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import json
import math
import sys
from pathlib import Path

from ..conditions import CORNERS, spec_row
from ..sizes import FOUR_ARRAYS, Fet
from . import arrangements, grid
from . import comparator as hand

DELAY_LIMIT = spec_row("delay")["max"]
DELAY_CORNER = "ss_hot"

# Levers from attempt 1
TAILS = (Fet(1.5, 0.15, 1), Fet(1.5, 0.15, 2), Fet(1.5, 0.15, 3), Fet(1.5, 0.15, 4))
O_UNITS = (1.68, 2.1, 2.52)
PAIRS = (Fet(2.0, 0.3, 8), Fet(2.0, 0.3, 16), Fet(2.0, 0.3, 20))
LATCHES_N = (Fet(1.0, 0.15, 2), Fet(1.0, 0.15, 4))


class SearchError(ValueError):
    pass


def candidates() -> list[tuple[str, object]]:
    out = []
    for tail, unit_w_o, pair, latch_n in itertools.product(TAILS, O_UNITS, PAIRS, LATCHES_N):
        name = (f"tail {tail.fingers} x {tail.w:g}/{tail.l:g}, O unit {unit_w_o:g}, "
                f"pair {pair.fingers} x {pair.w:g}/{pair.l:g}, latch n {latch_n.fingers} x "
                f"{latch_n.w:g}/{latch_n.l:g}")
        out.append((name, dataclasses.replace(FOUR_ARRAYS, tail=tail, unit_w_o=unit_w_o,
                                              pair=pair, latch_n=latch_n)))
    return out


def judged(name: str, fixed: dict, decision_ns: float) -> dict:
    """One candidate's row: its hand figures over the grid in the fixed ratio, and whether
    they hold the gate and the delay row."""
    for key in ("largest_step_mv", "range_least_mv", "energy_fj"):
        value = fixed.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"{name}: {key} = {value!r} is not a figure")
    if not isinstance(decision_ns, (int, float)) or not math.isfinite(decision_ns) \
            or decision_ns <= 0:
        raise SearchError(f"{name}: decision time {decision_ns!r} ns is not a time")
    if fixed["largest_step_mv"] <= 0:
        raise SearchError(f"{name}: largest step {fixed['largest_step_mv']} mV")
    step, span = fixed["largest_step_mv"], fixed["range_least_mv"]
    return {"name": name, "ratio": span / step,
            "largest_step_mv": step, "largest_step_at": fixed["largest_step_at"],
            "lsb_weakest_mv": fixed["lsb_weakest_mv"], "weakest": fixed["weakest"],
            "range_least_mv": span, "range_least_at": fixed["range_least_at"],
            "energy_fj": fixed["energy_fj"], "decision_ns": decision_ns,
            "gate": step <= grid.STEP_LIMIT and span >= grid.RANGE_LIMIT,
            "in_time": decision_ns <= DELAY_LIMIT}


def best(rows: list[dict]) -> dict | None:
    """The in-time row with the greatest ratio of least range to largest step, None when no
    row is in time."""
    if not rows:
        raise SearchError("no candidate to pick from")
    timely = [row for row in rows if row["in_time"]]
    return max(timely, key=lambda row: row["ratio"]) if timely else None


def decision_ns(d) -> float:
    """Hand decision time at the delay row's corner and the top code."""
    corner = CORNERS[DELAY_CORNER]
    slow = hand.Corner(corner.process, corner.vdd, corner.temp)
    return hand.decision_time(hand.read_kit(), d, slow, 2 ** d.bits - 1) * 1e9


def evaluate(name: str, d, workers: int) -> dict:
    fixed = arrangements.evaluate(d, arrangements=(arrangements.FIXED,),
                                  workers=workers)["arrangements"][
        arrangements.label(arrangements.FIXED)]
    return judged(name, fixed, decision_ns(d))


def markdown(rows: list[dict]) -> list[str]:
    lines = ["| candidate | least range / largest step | largest step (mV) | least range (mV) "
             "| energy at tt (fJ) | decision at ss_hot (ns) |", "|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: -row["ratio"]):
        lines.append(f"| {row['name']} | {row['ratio']:.1f} | {row['largest_step_mv']:.3f} "
                     f"({row['largest_step_at']}) | {row['range_least_mv']:.1f} "
                     f"({row['range_least_at']}) | {row['energy_fj']:.0f} "
                     f"| {row['decision_ns']:.2f} |")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.search")
    parser.add_argument("--out", default="build/sizing/four_arrays")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    rows = []
    for name, d in candidates():
        rows.append(evaluate(name, d, args.workers))
        print(f"{name}: {rows[-1]['ratio']:.1f}, {rows[-1]['decision_ns']:.2f} ns", flush=True)
    path = Path(args.out) / "search.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
