"""Runs of the four-array comparator's candidates on the schematic, kept for the sizing report."""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
from pathlib import Path

from ..benches import run as bench_run
from ..benches.render import render_bench
from ..blocks.comparator import TrimmedComparator, control_line
from ..netlist.render import render_cell
from ..sizes import Fet
from . import grid
from .options import O_ONLY_REDESIGN

LEAN = {"latch_n": Fet(0.7, 0.15, 2), "latch_p": Fet(0.5, 0.15, 2),
        "nor_n": Fet(0.42, 0.15, 1), "nor_p": Fet(0.84, 0.15, 1)}

# Designs simulated for the four arrays, in the order they were tried: what changed from the
# O-only redesign
ATTEMPTS = [
    ("every bit on X and O, both units 0.42/0.15",
     dataclasses.replace(O_ONLY_REDESIGN, unit_w_x=0.42, unit_w_o=0.42, unit_l=0.15)),
    ("attempt 1 with O units 1.68/0.15, four times the X unit",
     dataclasses.replace(O_ONLY_REDESIGN, unit_w_x=0.42, unit_w_o=1.68, unit_l=0.15)),
    ("attempt 1 with tail 2 x 1.5/0.15, latch n 2 x 0.7, latch p 2 x 0.5, NOR 0.42/0.84",
     dataclasses.replace(O_ONLY_REDESIGN, unit_w_x=0.42, unit_w_o=0.42, unit_l=0.15,
                         tail=Fet(1.5, 0.15, 2), **LEAN)),
]

# Pairs of codes for the time-step comparison on a candidate's own schematic
OWN_STEP_PAIRS = ((3, 4), (31, 32), (59, 60), (62, 63))


def doubled_lsb(netlist: str) -> str:
    """The netlist with every bit-0 trim unit on X and O doubled, as the doubled-LSB fault's
    patch does to the block."""
    lines = []
    bit0 = {control_line(side, 0) for side in "pn"}
    for line in netlist.splitlines():
        lines.append(line)
        fields = line.split()
        if (len(fields) > 4 and fields[0].startswith("XCAP") and fields[1] in bit0
                and fields[3] == fields[1] and fields[2] != "VSS"):
            lines.append(" ".join([fields[0] + "_TWICE"] + fields[1:]))
    return "\n".join(lines) + "\n"


def jobs_of(index: int, sizes, out: Path, chosen: bool,
            points: list | None = None) -> list[tuple[tuple, bench_run.Job]]:
    """Every run of one attempt: the carry codes at the 45 grid points, energy at tt and delay
    at ss_hot, and for the chosen design the whole sweep at the probes, the doubled-LSB step
    and the time step on its own schematic."""
    design = TrimmedComparator.of(sizes)
    netlist = render_cell(design)
    folder = Path(out) / f"attempt_{index}"
    settings = grid.SIZING
    jobs = []

    # The schematic is symmetric, so code 0's threshold is searched from zero
    deck = grid.codes_deck(design.bits, grid.CARRIES, first_guess=0.0, **settings)
    for p in points or grid.grid():
        jobs.append((("codes", p.name), bench_run.Job(folder / "codes" / p.name, deck, netlist, p,
                                                       grid.steps_bound(len(grid.CARRIES), grid.FIFTH_COST))))
    for bench, corner in (("energy", "tt"), ("delay", "ss_hot")):
        jobs.append(((bench, corner),
                     bench_run.Job(folder / bench / corner,
                                   render_bench(bench, design.bits, **settings), netlist, corner,
                                   grid.FIFTH_COST * bench_run.steps_bound(bench, design.bits))))
    if not chosen:
        return jobs

    sweep = render_bench("trim_sweep", design.bits, **settings)
    for p in grid.probes():
        jobs.append((("trim_sweep", p.name),
                     bench_run.Job(folder / "trim_sweep" / p.name, sweep, netlist, p,
                                   grid.FIFTH_COST * bench_run.steps_bound("trim_sweep",
                                                                           design.bits))))
    doubled = grid.codes_deck(design.bits, (0, 1), **settings)
    jobs.append((("doubled_lsb", "ff_cold"),
                 bench_run.Job(folder / "doubled_lsb" / "ff_cold", doubled, doubled_lsb(netlist),
                               "ff_cold", grid.steps_bound(2, grid.FIFTH_COST))))
    for which, chosen_settings in (("chosen", settings), ("fifth", grid.fifth(settings))):
        for corner in ("ff_cold", "ss_hot"):
            for pair in OWN_STEP_PAIRS:
                deck = grid.codes_deck(design.bits, pair, resolution=grid.STEP_RESOLUTION,
                                       **chosen_settings)
                jobs.append((("time_step", which, corner, f"{pair[0]}_{pair[1]}"),
                             bench_run.Job(folder / "time_step" / which / corner
                                           / f"{pair[0]}_{pair[1]}", deck, netlist, corner,
                                           grid.steps_bound(2, 4 * grid.FIFTH_COST))))
    return jobs


def record(key: tuple, outcome) -> dict:
    row = {"key": list(key), "seconds": round(outcome.seconds, 1)}
    if (Path(outcome.folder) / bench_run.OUTPUT).is_file():
        row["cycles"] = grid.cycles(outcome.folder)
    if outcome.error is not None:
        row["error"] = str(outcome.error)
    else:
        row["figures"] = outcome.figures
    return row


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.four_arrays")
    parser.add_argument("attempt", type=int, help="attempt number, from 1")
    parser.add_argument("--chosen", action="store_true")
    parser.add_argument("--only", choices=("codes", "energy", "delay", "trim_sweep",
                                           "doubled_lsb", "time_step"), nargs="*")
    parser.add_argument("--points", choices=("grid", "probes"), default="grid",
                        help="the 45 grid points, or the probes and the hand's extremes")
    parser.add_argument("--out", default="build/sizing/four_arrays")
    parser.add_argument("--workers", type=int, default=8)
    args = parser.parse_args(argv)
    if not 1 <= args.attempt <= len(ATTEMPTS):
        print(f"error: attempt {args.attempt} is not 1 to {len(ATTEMPTS)}", file=sys.stderr)
        return 1
    _, sizes = ATTEMPTS[args.attempt - 1]
    points = grid.probes() + grid.extremes() if args.points == "probes" else grid.grid()
    jobs = jobs_of(args.attempt, sizes, Path(args.out), args.chosen, points)
    if args.only:
        jobs = [(key, job) for key, job in jobs if key[0] in args.only]
    outcomes = grid.run_kept([job for _, job in jobs], args.workers)
    rows = [record(key, outcome) for (key, _), outcome in zip(jobs, outcomes)]
    path = Path(args.out) / f"attempt_{args.attempt}" / "runs.json"
    old = json.loads(path.read_text()) if path.is_file() else []
    keys = {tuple(row["key"]) for row in rows}
    rows = [row for row in old if tuple(row["key"]) not in keys] + rows
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
