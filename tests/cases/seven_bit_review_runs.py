"""Runs behind the seven-bit design's review cases that are too long for CI."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import render_bench
from inirow_cells.conditions import CORNERS
from inirow_cells.sizes import FOUR_ARRAYS
from inirow_cells.sizing import grid, report, seven_bits

OUT = Path("build/review_seven_bits")
GATE = dict(CORNERS)

# Extra nets beyond the four nodes: the output stage inside the cell and the cell's outputs
OUTPUT_NETS = ("setp", "setn", "OUTP", "OUTN")


def loaded(netlist: str, node_farads: float, output_farads: float = 0.0) -> str:
    """The netlist with node_farads on each of XP, XN, OP and ON and output_farads on each
    output net, all to VSS inside the cell."""
    if node_farads:
        netlist = seven_bits.with_wiring(netlist, node_farads)
    if not output_farads:
        return netlist
    lines = netlist.splitlines()
    inside = False
    for number, line in enumerate(lines):
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt":
            inside = fields[1] == "trimmed_comparator"
        elif inside and fields[:1] and fields[0].lower() == ".ends":
            wires = [f"Cwiring_{net} {net} VSS {output_farads:g}" for net in OUTPUT_NETS]
            return "\n".join(lines[:number] + wires + lines[number:]) + "\n"
    raise report.ReportError("no .subckt trimmed_comparator with its .ends in the netlist")


# Added farads (fF) on each node and on each output net
LOADS = {"delay": ((24, 0), (8, 20), (32, 0), (16, 20)),
         "outputs": ((8, 8), (8, 4))}


def codes_job(folder: Path, netlist: str, where, codes, step_guess=0.9) -> bench_run.Job:
    deck = grid.codes_deck(7, codes, step_guess, first_guess=0.0, **grid.SIZING)
    return bench_run.Job(folder, deck, netlist, where, grid.steps_bound(len(codes), grid.FIFTH_COST))


def jobs(group: str) -> list[bench_run.Job]:
    netlist = seven_bits.netlist_of(FOUR_ARRAYS)
    if group == "doubled":
        # Patched step at every gate corner
        patched = seven_bits.doubled_lsb(netlist)
        return [codes_job(OUT / "doubled" / name, patched, corner, (0, 1))
                for name, corner in GATE.items()]
    if group == "lsb":
        # Plain LSB at the strongest gate corner and at the strongest grid point
        return [codes_job(OUT / "lsb" / where.name, netlist, where, (0, 1))
                for where in (grid.point("sf", 1.98, 125), grid.point("ff", 1.98, 125))]
    if group == "carries":
        # Negative carries at the strongest point, positive ones between grid points
        return [codes_job(OUT / "carries" / "sf_1.98V_125C_negative", netlist,
                          grid.point("sf", 1.98, 125), (0, -1, -31, -32, -63, -64), -0.8),
                codes_job(OUT / "carries" / "sf_1.9V_100C", netlist,
                          grid.point("sf", 1.9, 100), (0, 1, 31, 32, 63, 64))]
    if group in LOADS:
        # Worst code's delay at ss_hot with heavier nodes and outputs
        bound = grid.FIFTH_COST * bench_run.steps_bound("delay", 7)
        deck = render_bench("delay", 7, **grid.SIZING)
        return [bench_run.Job(OUT / "delay" / f"nodes_{n}f_outputs_{o}f", deck,
                              loaded(netlist, n * 1e-15, o * 1e-15), "ss_hot", bound)
                for n, o in LOADS[group]]
    raise ValueError(f"no group {group}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 tests/cases/seven_bit_review_runs.py")
    parser.add_argument("group", choices=("doubled", "lsb", "carries", *LOADS))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    outcomes = grid.run_kept(jobs(args.group), min(args.workers, 2))
    rows = {}
    for outcome in outcomes:
        name = str(Path(outcome.folder).relative_to(OUT))
        rows[name] = ({"error": str(outcome.error)} if outcome.error is not None
                      else dict(outcome.figures, seconds=round(outcome.seconds, 1)))
    (OUT / f"{args.group}.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(json.dumps(rows, indent=1))
    return 1 if any("error" in row for row in rows.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
