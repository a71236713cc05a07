"""Runs of the four-array comparator's candidates on the schematic, kept for the sizing report."""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
from pathlib import Path

from ..benches import run as bench_run
from ..benches.render import render_bench
from ..conditions import CORNERS
from ..blocks.comparator import TrimmedComparator, control_line
from ..netlist.render import render_cell
from ..studies.pair_mismatch import git_state
from ..sizes import COMPARATOR, FOUR_ARRAYS, Fet
from . import arrangements, grid, report, search
from . import comparator as hand
from .options import O_ONLY_REDESIGN

LEAN = {"latch_n": Fet(0.7, 0.15, 2), "latch_p": Fet(0.5, 0.15, 2),
        "nor_n": Fet(0.42, 0.15, 1), "nor_p": Fet(0.84, 0.15, 1)}

# Attempt 5, of which attempts 6 to 8 each change one part
ATTEMPT_5 = dataclasses.replace(O_ONLY_REDESIGN, unit_w_x=0.42, unit_w_o=2.1, unit_l=0.15,
                                tail=Fet(1.5, 0.15, 2), pair=Fet(2.0, 0.3, 16))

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
    ("attempt 1 with pair 20 x 2/0.3 and O units 2.1/0.15, five times the X unit",
     dataclasses.replace(O_ONLY_REDESIGN, unit_w_x=0.42, unit_w_o=2.1, unit_l=0.15,
                         pair=Fet(2.0, 0.3, 20))),
    ("attempt 1 with tail 2 x 1.5/0.15, pair 16 x 2/0.3 and O units 2.1/0.15", ATTEMPT_5),
    ("attempt 5 with O units 1.68/0.15", dataclasses.replace(ATTEMPT_5, unit_w_o=1.68)),
    ("attempt 5 with O units 2.52/0.15", dataclasses.replace(ATTEMPT_5, unit_w_o=2.52)),
    ("attempt 5 with pair 12 x 2/0.3", dataclasses.replace(ATTEMPT_5, pair=Fet(2.0, 0.3, 12))),
]

# Pairs of codes for the time-step comparison on a candidate's own schematic
OWN_STEP_PAIRS = ((31, 32), (62, 63))
DOUBLED_LSB_CORNERS = ("ff_cold", "fs_hot")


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
    """Every run of one attempt: the carry codes at the points (default the whole grid), energy
    at tt and delay at ss_hot, and for the chosen design the doubled-LSB step and the time step
    on its own schematic."""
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

    # ff_cold decides fastest, fs_hot has the largest LSB of the gate corners
    doubled = grid.codes_deck(design.bits, (0, 1), **settings)
    for corner in DOUBLED_LSB_CORNERS:
        jobs.append((("doubled_lsb", corner),
                     bench_run.Job(folder / "doubled_lsb" / corner, doubled,
                                   doubled_lsb(netlist), corner,
                                   grid.steps_bound(2, grid.FIFTH_COST))))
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


def redesign_jobs(out: Path) -> list[tuple[tuple, bench_run.Job]]:
    """The O-only redesign's LSB at every grid point, for rows E1 to E3 at the sizing runs'
    step."""
    design = TrimmedComparator.of(O_ONLY_REDESIGN)
    netlist = render_cell(design)
    deck = grid.codes_deck(design.bits, (0, 1), first_guess=0.0, **grid.SIZING)
    return [(("lsb", p.name), bench_run.Job(Path(out) / "redesign" / p.name, deck, netlist, p,
                                             grid.steps_bound(2, grid.FIFTH_COST)))
            for p in grid.grid()]


def record(key: tuple, outcome) -> dict:
    row = {"key": list(key), "seconds": round(outcome.seconds, 1)}
    if (Path(outcome.folder) / bench_run.OUTPUT).is_file():
        row["cycles"] = grid.cycles(outcome.folder)
    if outcome.error is not None:
        row["error"] = str(outcome.error)
    else:
        row["figures"] = outcome.figures
    return row


def hand_figures(out: Path, workers: int) -> Path:
    """The hand equations of every attempt, kept as JSON for the report. The chosen design is
    evaluated over the grid in the fixed ratio and with one or two low bits on X, the others
    in the fixed ratio at the points that their runs reach."""
    results = {}
    points = [(p.process, p.vdd, p.temp) for p in grid.probes() + grid.extremes()]
    for index, (_, sizes) in enumerate(ATTEMPTS, start=1):
        # The chosen design over the whole grid in three arrangements, the others at the
        # points that their runs reach
        if sizes == FOUR_ARRAYS:
            results[f"attempt {index}"] = arrangements.evaluate(
                sizes, arrangements=(arrangements.FIXED, 1, 2), workers=workers)
        else:
            results[f"attempt {index}"] = arrangements.evaluate(
                sizes, grid=points, arrangements=(arrangements.FIXED,), workers=workers)
    path = Path(out) / "hand.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1))
    return path


SIZE_ROWS = [("input pair (a side)", "pair", "nfet"), ("tail", "tail", "nfet"),
             ("latch n", "latch_n", "nfet"), ("latch p", "latch_p", "pfet"),
             ("reset", "reset", "pfet"), ("buffer n", "buffer_n", "nfet"),
             ("buffer p", "buffer_p", "pfet"), ("nor n", "nor_n", "nfet"), ("nor p", "nor_p", "pfet")]


def sizes_table(chosen, signed) -> list[str]:
    lines = ["| device | kind | W (um) | L (um) | fingers | signed-off W | L | fingers |",
             "|---|---|---|---|---|---|---|---|"]
    for name, field, kind in SIZE_ROWS:
        a, b = getattr(chosen, field), getattr(signed, field)
        lines.append(f"| {name} | {kind} | {a.w:g} | {a.l:g} | {a.fingers} | {b.w:g} | {b.l:g} "
                     f"| {b.fingers} |")
    for node, width in (("X", "unit_w_x"), ("O", "unit_w_o")):
        lines.append(f"| trim unit, {node} node | nfet | {getattr(chosen, width):g} "
                     f"| {chosen.unit_l:g} | 2^k a bit | {getattr(signed, width):g} "
                     f"| {signed.unit_l:g} | 2^k a bit |")
    return lines


def kept(jobs: list[tuple[tuple, bench_run.Job]]) -> dict[tuple, dict]:
    """Rows of every job whose run folder holds a finished run of the deck and netlist that
    the code renders now; a run of an older deck counts as not run."""
    rows = {}
    for key, job in jobs:
        outcome = grid.reused(job)
        if outcome is not None:
            rows[key] = record(key, outcome)
        elif (Path(job.folder) / bench_run.ERRORS).is_file():
            rows[key] = {"key": list(key), "seconds": 0.0, "error": failed_run(job)}
    return rows


STOPPED = "did not finish"


def failed_run(job: bench_run.Job) -> str:
    """What a run folder without figures says: the deck's own failure line, an error line, or
    that ngspice stopped before the deck's last line, as a time-out or a stopped run leaves it."""
    out, err = bench_run.streams(job.folder)
    said = bench_run.failures(out)[:1] or [bench_run.first_error(out, err)]
    if said[0] is None and "bisection steps" not in out:
        return STOPPED
    return f"{job.folder}: {said[0] or bench_run.last_line(out)!r}"


def load(out: Path, time_step: Path) -> dict:
    runs = {}
    for index, (_, sizes) in enumerate(ATTEMPTS, start=1):
        runs[index] = kept(jobs_of(index, sizes, Path(out), sizes == FOUR_ARRAYS, grid.grid()))
    step_rows = []
    schematic = render_cell(TrimmedComparator.of(COMPARATOR))
    for label, netlist in (("schematic", schematic), ("extracted", None)):
        if netlist is None:
            path = Path(time_step).parent.parent / "extracted" / "trimmed_comparator.spice"
            netlist = path.read_text() if path.is_file() else ""
        for key, job in grid.time_step_jobs(netlist, label, ("ff_cold", "ss_hot"),
                                            Path(time_step), {}, 0.9):
            outcome = grid.reused(job)
            row = {"netlist": label, "which": key[1], "corner": key[2], "pair": list(key[3])}
            if outcome is None:
                row["thresholds"] = None
                row["error"] = "not run" if not (Path(job.folder) / bench_run.ERRORS).is_file() \
                    else failed_run(job)
            else:
                row.update(thresholds={str(c): v for c, v in
                                       grid.thresholds(outcome.figures, key[3]).items()},
                           seconds=outcome.seconds, cycles=grid.cycles(job.folder))
            step_rows.append(row)
    return {"runs": runs, "time_step": step_rows,
            "hand": report.read_json(Path(out) / "hand.json"),
            "search": report.read_json(Path(out) / "search.json"),
            "redesign": kept(redesign_jobs(Path(out)))}


def search_section(rows: list[dict], attempts_figures: dict[int, dict]) -> list[str]:
    """The hand search's best candidates, with how many hold the gate and the delay row, and
    the simulated ratio of every attempt that is one of them."""
    shown = 12
    chosen = search.best(rows)
    both = [row for row in rows if row["gate"] and row["in_time"]]
    gate = [row for row in rows if row["gate"]]
    need = grid.RANGE_LIMIT / grid.STEP_LIMIT
    text = (f"`python3 -m inirow_cells.sizing.search` varies attempt 1's tail, O unit, input "
            f"pair and latch n over {len(rows)} fixed-ratio candidates and judges each over "
            f"the 45 points by hand. The gate needs the least range over the largest step to "
            f"be at least {need:.1f}. {len(gate)} candidates hold the gate by hand and "
            f"{len(both)} hold it with a hand decision time within the "
            f"{search.DELAY_LIMIT:g} ns of the delay row at ss_hot and the top code.")
    if chosen is not None:
        text += (f" The best in time is {chosen['name']}, at {chosen['ratio']:.1f} and "
                 f"{chosen['decision_ns']:.2f} ns.")
    by_name = {row["name"]: row for row in rows}
    sizes_of = dict(search.candidates())
    matched = []
    for name, sizes in sizes_of.items():
        for i, (_, attempt) in enumerate(ATTEMPTS, start=1):
            figures = attempts_figures.get(i, {})
            if attempt == sizes and name in by_name and any(figures.values()):
                matched.append((i, sizes.pair, by_name[name]["ratio"], gate_ratio(figures)))
    matched.sort(key=lambda m: m[0])
    table = []
    if matched:
        text += (" The attempts that are candidates of the search show how far the hand "
                 "equations overrate these designs. Scaled by the least of those errors with "
                 "the same input pair, the best candidate in time with that pair reaches the "
                 "ratio in the last column.")
        table = ["| input pair | attempts: by hand, simulated | best in time, by hand "
                 "| scaled |", "|---|---|---|---|"]
        for pair in sorted({m[1] for m in matched}, key=lambda p: p.fingers):
            same = [m for m in matched if m[1] == pair]
            least_error = max(r / h for _, _, h, r in same)
            timely = [row for row in rows
                      if sizes_of[row["name"]].pair == pair and row["in_time"]]
            top = max(timely, key=lambda row: row["ratio"]) if timely else None
            attempts_text = ", ".join(f"{i} ({h:.1f}, {r:.1f})" for i, _, h, r in same)
            table.append(f"| {pair.fingers} x {pair.w:g}/{pair.l:g} | {attempts_text} | "
                         + ("none |  |" if top is None else
                            f"{top['ratio']:.1f} | {top['ratio'] * least_error:.1f} |"))
        table.append("")
    return (["## The search by hand", "", text, ""] + table
            + [f"The {shown} best by hand ratio, of {len(rows)}:", ""]
            + search.markdown(rows)[:2 + shown] + [""])


def gate_ratio(figures: dict[str, dict | None]) -> float:
    """Least range over largest step over the points run."""
    found = grid.goes_forward(figures)
    return found["range"] / found["largest"]


def id_over_gm_spread(hand_all: dict, index: int) -> float:
    """The input pair's hand Id/gm at the attempt's strongest point over its weakest."""
    fixed = hand_all[f"attempt {index}"]["arrangements"][arrangements.label(arrangements.FIXED)]
    by_point = {p["point"]: p["id_over_gm_mv"] for p in fixed["points"]}
    return by_point[fixed["strongest"]] / by_point[fixed["weakest"]]


def gate_section(attempts_figures: dict[int, dict]) -> list[str]:
    """Each attempt's spread of the LSB against what the gate allows."""
    need = grid.RANGE_LIMIT / grid.STEP_LIMIT
    lines = ["## What the gate asks of the spread", "",
             "The range is the sum of 63 steps, so the gate is a bound on how far the step may "
             "spread over the grid. Take the point of least range. Its range over its own LSB "
             f"is about 63 less the steps' fall towards the top code, and over {need:.1f} it is "
             "the most that the largest step may exceed that LSB. A candidate holds the gate "
             "exactly when its spread is within that allowance.", "",
             "| attempt | least range over largest step | largest step over the LSB at "
             "least range | allowed | points |", "|---|---|---|---|---|"]
    for i, figures in attempts_figures.items():
        if not any(figures.values()):
            lines.append(f"| {i} | not run | not run | not run | |")
            continue
        found = report.spread(figures)
        lines.append(f"| {i} | {gate_ratio(figures):.1f} | {found['spread']:.2f} "
                     f"| {found['allowed']:.2f} | {found['largest_at']}, {found['least_at']} |")
    return lines + [""]


def redesign_lsb(runs: dict[tuple, dict]) -> dict[str, float | None]:
    """The O-only redesign's LSB (mV) by point, None where the run failed."""
    lsb = {}
    for p in grid.grid():
        row = runs.get(("lsb", p.name))
        if row and "figures" in row:
            th = grid.thresholds(row["figures"], (0, 1))
            lsb[p.name] = th[1] - th[0]
        elif row:
            lsb[p.name] = None
    return lsb


def redesign_section(runs: dict[tuple, dict]) -> list[str]:
    """The O-only redesign's LSB over the grid at the sizing runs' step, with rows E1 to E3."""
    lsb = redesign_lsb(runs)
    lines = ["## The O-only redesign at the sizing runs' step", "",
             "Rows E1 to E3 of `doc/design_review.rst` were measured on the O-only redesign "
             "with the benches' 100 ps step. Its LSB, the step from code 0 to 1, is run here "
             "at the grid points with the sizing runs' error control.", ""] \
        + report.lsb_table(lsb) + [""]
    lsb = {name: value for name, value in lsb.items() if value is not None}
    if len(lsb) < 2:
        return lines
    strongest, weakest = max(lsb, key=lsb.get), min(lsb, key=lsb.get)
    kit = hand.read_kit()

    def by_hand(process, vdd, temp):
        return hand.trim_step(kit, O_ONLY_REDESIGN, hand.Corner(process, vdd, temp)) * 1e3

    def at(process, vdd, temp):
        return lsb.get(grid.point_name(process, vdd, temp))

    def number(value, digits=3):
        return "not run" if value is None else f"{value:.{digits}f}"

    hot, cold, home = at("sf", 1.98, 125), at("ff", 1.98, -40), at("tt", 1.8, 27)
    low = at("tt", 1.62, -40)
    fall = None if home is None or low is None else 100 * (1 - low / home)
    hand_fall = 100 * (1 - by_hand("tt", 1.62, -40) / by_hand("tt", 1.8, 27))
    lines += [
        f"The LSB spreads {lsb[strongest] / lsb[weakest]:.2f} times, from "
        f"{lsb[strongest]:.3f} mV at {strongest} to {lsb[weakest]:.3f} mV at {weakest}. For "
        f"E1 it is {number(hot)} mV at sf, 1.98 V, 125 C, against 1.42 mV at the 100 ps step. "
        f"For E2 it is {number(cold)} mV at ff_cold against 1.078 mV. For E3 it falls by "
        f"{number(fall, 0)} % from tt, 1.8 V, 27 C to 1.62 V, -40 C, against {hand_fall:.0f} % "
        "by hand.", ""]
    return lines


def chosen_index() -> int:
    for index, (_, sizes) in enumerate(ATTEMPTS, start=1):
        if sizes == FOUR_ARRAYS:
            return index
    raise report.ReportError("FOUR_ARRAYS is none of the attempts")


def worst_of(rows: list[dict], netlist: str, against: str = "fifth") -> float | None:
    _, worst = report.time_step_rows([r for r in rows if r["netlist"] == netlist], against)
    return worst


def markdown(data: dict, commit: str) -> str:
    runs, rows = data["runs"], data["time_step"]
    chosen = chosen_index()
    attempts_figures = {i: report.grid_figures(runs[i]) for i in runs}
    own = report.own_time_step(runs[chosen])
    limit_step, limit_range = grid.STEP_LIMIT, grid.RANGE_LIMIT
    forward = {i: grid.goes_forward(f)["forward"] if f else False
               for i, f in attempts_figures.items()}
    cycle = {which: report.seconds_a_cycle(rows, "extracted", which)
             for which in ("chosen", "fifth")}

    def number(value, digits=3):
        return "not run" if value is None else f"{value:.{digits}f}"

    lines = [
        "# Sizing of the trimmed comparator",
        "",
        "Generated by `python3 -m inirow_cells.sizing.four_arrays report` (`make sizing`) from "
        "the hand equations in `inirow_cells/sizing/` and the runs under `build/sizing/`. The "
        f"report was made at commit {commit}. It takes a run only where the folder holds the "
        "deck and the netlist that this code renders, so every figure below belongs to these "
        "sources. Edits are lost on the next run.",
        "",
        "## The four-array design",
        "",
        "The specification's comparator has binary-weighted trim arrays on both regeneration "
        "nodes and both output nodes. `FOUR_ARRAYS` in `inirow_cells/sizes.py` is attempt "
        f"{chosen} below. Every bit k has 2^k units on its side's X node and 2^k on its O node, "
        "the fixed-ratio arrangement, and the rest of the cell is the O-only redesign's "
        "(`doc/reports/o_only_redesign.md`). It stays a candidate on the schematic. CI lays out "
        "and signs off the signed-off sizes.",
        "",
    ] + sizes_table(FOUR_ARRAYS, COMPARATOR) + [""]
    ratios_of = {i: gate_ratio(f) for i, f in attempts_figures.items() if any(f.values())}
    verdict = ("No attempt holds the gate at the points run." if not any(forward.values())
               else "An attempt holds the gate.")
    spreads = {i: report.spread(f) for i, f in attempts_figures.items() if any(f.values())}
    narrowest = min(spreads, key=lambda i: spreads[i]["spread"])
    best = max(ratios_of, key=ratios_of.get)
    o_only = [v for v in redesign_lsb(data["redesign"]).values() if v is not None]
    o_spread = (f"{max(o_only) / min(o_only):.2f} times" if len(o_only) == len(grid.grid())
                else "over the points that finished")
    lines += [
        f"{verdict} The gate is a largest step of at most {limit_step} mV and a range of at "
        f"least {limit_range} mV at every point, 5 % inside the rows. The least range over the "
        f"largest step must be at least {limit_range / limit_step:.1f}. Every attempt steps "
        "furthest at sf, 1.98 V, 125 C and has its least range at fs, 1.62 V, -40 C, and "
        "between the two its step spreads further than the gate allows (the spread section "
        "below). Heavier or lighter units scale the step and the range nearly alike, so they "
        "don't mend it. Weighting the arrays towards O and biasing the input pair at lower "
        f"Id/gm narrow the spread, down to {spreads[narrowest]['spread']:.2f} times at attempt "
        f"{narrowest}, and the O-only redesign with no X unit spreads {o_spread}. The best "
        f"ratio is {ratios_of[best]:.1f} at attempt {best}, "
        f"{100 * (1 - ratios_of[best] / (limit_range / limit_step)):.1f} % short. The step "
        "follows the input pair's Id/gm, which rises with temperature whatever the arrays "
        f"do. By hand it moves {id_over_gm_spread(data['hand'], best):.2f} times between "
        f"the two points for attempt {best}. So with six bits no fixed-ratio design that we "
        "tried holds the gate, and the hand search below finds none in time that would.",
        "",
    ]

    # Time step
    lines += [
        "## The time step",
        "",
        "Each threshold is resolved to 0.002 mV at the benches' error control (largest step "
        "100 ps, charge floor 1e-18 C, relative tolerance 1e-3) and again with the step and the "
        "tolerance both a fifth, on the cell that CI signs off, its schematic and its extracted "
        "netlist, at ff_cold and ss_hot. The default floor column is ngspice's own charge floor "
        "of 1e-14 C at the same step.",
        "",
    ]
    table, _ = report.time_step_rows(rows)
    floor = {(r["netlist"], r["corner"], tuple(r["pair"])): r.get("thresholds")
             for r in rows if r["which"] == "default_floor"}
    chosen_rows = {(r["netlist"], r["corner"], tuple(r["pair"])): r.get("thresholds")
                   for r in rows if r["which"] == "chosen"}
    header = table[:2]
    header[0] = header[0] + " default floor (mV) |"
    header[1] = header[1] + "---|"
    body = []
    for line in table[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        netlist, corner, code = cells[0], cells[1], int(cells[2])
        value = None
        for key, found in floor.items():
            if key[0] == netlist and key[1] == corner and code in key[2] and found:
                value = found[str(code)] - chosen_rows[key][str(code)] \
                    if chosen_rows.get(key) else None
        body.append(line + f" {'not run' if value is None else f'{value:+.4f}'} |")
    lines += header + body + [""]
    worst_schematic, worst_extracted = worst_of(rows, "schematic"), worst_of(rows, "extracted")
    lines += [
        f"The last two columns are the difference from a fifth and from the default floor. On "
        f"the extracted cell the largest difference from a fifth is "
        f"{number(worst_extracted, 4)} mV, and on its schematic {number(worst_schematic, 4)} mV "
        "against the 0.02 mV that the step must hold. So the benches' control is converged "
        "on the netlist that signoff judges but not on the schematic, whose top codes move "
        "by up to that much. That is a listed miss, and the sizing runs on schematics use "
        "the control below. A "
        f"clock cycle cost {number(cycle['chosen'], 2)} CPU-s on the extracted "
        f"cell at the benches' control and {number(cycle['fifth'], 2)} at a "
        "fifth, less the 5 s of the models. These runs shared the machine with others at "
        "different times, so `doc/budget.md` gives the benches' cost from a CI run.",
        "",
    ]
    own_table, own_worst = report.time_step_rows(own)
    lines += [
        "The sizing runs use a relative tolerance of 1e-4. "
        f"On attempt {chosen}'s schematic it agrees with a fifth of the step and tolerance within "
        f"{number(own_worst, 4)} mV:",
        "",
    ] + own_table + [""]

    # Arrangements by equation
    lines += ["## Arrangements by equation", "",
              "The hand equations give each attempt's per-unit steps s_x and s_o and their "
              "ratio r over the 45 points, in both arrangements that the specification allows: "
              "one X:O ratio for every bit, or bits below j on X and the rest on O. The carry "
              "from 2^j - 1 to 2^j is s_o (2^j - (2^j - 1) r), which stays a step up while r "
              "is below 2^j / (2^j - 1). Beside each fixed-ratio figure is the simulated one "
              "over the points that ran.", ""]
    simulated = {(f"attempt {i}", arrangements.label(arrangements.FIXED)):
                 dict(report.simulated_over(attempts_figures[i]),
                      energy_fj=report.figure(runs[i], ("energy", "tt"), "per_decision_fj"))
                 for i in runs}
    hand_all = data["hand"]
    text = arrangements.markdown(hand_all, simulated)
    lines += text.split("\n\n")[0].splitlines() + [""]
    lines += search_section(data["search"], attempts_figures)
    lines += gate_section(attempts_figures)
    lines += redesign_section(data["redesign"])

    # Grid
    lines += ["## The grid", "",
              "Thresholds at codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32 and 63 give the LSB, "
              "every carry and the range. Each is resolved to 0.02 mV, so a step is good to "
              "about 0.02 mV. The schematic is symmetric, so the bottom code's "
              "threshold is the top code's negative and the range is the top code's threshold. "
              "The largest step is over the adjacent codes run, so it is the LSB or a carry. "
              f"Attempt {chosen} ran at the twelve probe points (the five gate corners, the "
              "four corners of the supply and temperature box at tt, and the three crossings) "
              "and at the three points where the hand equations put its extremes, the other "
              "attempts at tt and those extremes. The other grid points were not run, because "
              "one point costs 65 to 110 clock cycles at the sizing runs' error control, and "
              "no attempt holds the gate at the points that did run. The whole sweep over "
              "every code was not run at the probes either, for the same cost.", "",
              "| attempt | largest step (mV) | LSB strongest | LSB weakest | least range (mV) "
              "| goes forward |", "|---|---|---|---|---|---|"]
    for i, figures in attempts_figures.items():
        lines.append(report.summary_row(f"{i}", figures) if figures else
                     f"| {i} | not run | not run | not run | not run | no |")
    lines.append("")
    for i, (change, _) in enumerate(ATTEMPTS, start=1):
        lines += [f"Attempt {i}: {change}.", ""]
        lines += report.grid_rows(attempts_figures[i]) + [""]

    # Doubled LSB
    lines += ["## The doubled-LSB fault", "",
              f"The fault's patch doubles every unit of bit 0 on X and O. On attempt {chosen}'s "
              "schematic the step from code 0 to 1 against the 1.2 mV that the trim-step row "
              "allows, at the gate corner that decides fastest and at the one with the "
              "largest LSB:", "",
              "| corner | step with the patch (mV) | LSB without it (mV) |", "|---|---|---|"]
    for corner in DOUBLED_LSB_CORNERS:
        row = runs[chosen].get(("doubled_lsb", corner))
        th = grid.thresholds(row["figures"], (0, 1)) if row and "figures" in row else None
        gate = CORNERS[corner]
        plain = attempts_figures[chosen].get(grid.point_name(gate.process, gate.vdd, gate.temp))
        lines.append(f"| {corner} | {number(None if th is None else th[1] - th[0])} "
                     f"| {number(None if not plain else plain['lsb'])} |")
    lines += [""]

    # Energy and delay
    lines += ["## Energy and delay", "",
              "| attempt | change | energy at tt, worst code (fJ) | by hand | delay at ss_hot (ns) "
              "| by hand |", "|---|---|---|---|---|---|"]
    for i, (change, _) in enumerate(ATTEMPTS, start=1):
        energy = report.figure(runs[i], ("energy", "tt"), "per_decision_fj")
        delay = report.figure(runs[i], ("delay", "ss_hot"), "decision_ns")
        hand_energy = hand_all[f"attempt {i}"]["arrangements"][
            arrangements.label(arrangements.FIXED)]["energy_fj"]
        hand_delay = search.decision_ns(ATTEMPTS[i - 1][1])
        lines.append(f"| {i} | {change} | {number(energy, 1)} | {hand_energy:.0f} "
                     f"| {number(delay, 2)} | {hand_delay:.2f} |")
    lines += [""]
    lines += energy_floor() + [""]

    # Failures
    def real(row):
        return row.get("error") not in (None, "not run", STOPPED)

    failed = report.failures({f"attempt {i}": {k: r for k, r in rr.items() if real(r)}
                              for i, rr in runs.items()}, [r for r in rows if real(r)])
    stopped = [f"{i} {' '.join(k)}" for i, rr in runs.items() for k, r in rr.items()
               if r.get("error") == STOPPED]
    stopped += [f"time step {r['netlist']} {r['which']} {r['corner']} {r['pair']}"
                for r in rows if r.get("error") == STOPPED]
    lines += ["## Failures", ""] + (failed or ["No run that finished reported a failure."]) + [""]
    if stopped:
        lines += ["These runs did not finish and count as not run: " + ", ".join(stopped)
                  + ". The runner's time-out stopped the default-floor runs of the time-step "
                  "comparison, which was set for the benches' own cost of a cycle while the "
                  "machine was shared, and the others were stopped when the runs were cut to "
                  "the points above.", ""]
    return "\n".join(lines)


def energy_floor() -> list[str]:
    """What sets the chosen design's energy, by hand at tt and the top code."""
    kit = hand.read_kit()
    tt = hand.Corner("tt", 1.8, 27)
    parts = {k: v * 1e15 for k, v in hand.energy_parts(kit, FOUR_ARRAYS, tt, 63).items()}
    bare = dataclasses.replace(FOUR_ARRAYS, unit_w_x=0.0)
    off_x = (hand.node_capacitance(kit, FOUR_ARRAYS, tt, "x", 0.0)
             - hand.node_capacitance(kit, bare, tt, "x", 0.0)) * 1e15
    fixed = parts["load"] + parts["clock"] + parts["output"] + parts["latch"]
    x_cost = 2 * off_x * tt.vdd ** 2
    return [
        f"By hand, attempt {chosen_index()} spends {parts['total']:.0f} fJ at tt and the top "
        f"code. {parts['xp'] + parts['xn']:.0f} fJ go to the two X nodes, which fall to ground "
        f"in every decision, and {parts['op'] + parts['on']:.0f} fJ to the O nodes. The 20 fF "
        f"loads, the clock, the output stage and the latch take {fixed:.0f} fJ whatever the "
        "arrays do. Each X node carries 63 units, and with every unit off they alone hold "
        f"{off_x:.1f} fF, so charging both X nodes costs {x_cost:.0f} fJ before the nodes' "
        "own capacitance or any unit turned on. Together with the fixed parts that is "
        f"{fixed + x_cost:.0f} fJ, above the 280 fJ that leaves room for the wiring, and the "
        "unit is already the smallest that can be drawn (0.42 x 0.15 um). The low-bits "
        "arrangement would take most of the X array off, but with bit 0 alone on X one X "
        "unit steps 1.43 mV at tt, 1.98 V, 125 C, and with bits 0 and 1 on X the carry from 3 "
        "to 4 steps down there (rows F5 and F6 of `doc/design_review.rst`). Attempt 3 trims "
        "the fixed parts and attempt 2 weights the array towards O, and neither comes near "
        "280 fJ.",
    ]


def run_jobs(label: str, jobs: list[tuple[tuple, bench_run.Job]], workers: int) -> int:
    """Run the jobs whose folders hold no finished run, each run's seconds kept in its folder
    for the report, and fail when one of them failed."""
    outcomes = grid.run_kept([job for _, job in jobs], workers)
    failed = [outcome.folder for outcome in outcomes if outcome.error is not None]
    for folder in failed:
        print(f"failed: {folder}", file=sys.stderr)
    print(f"{label}: {len(outcomes) - len(failed)} of {len(outcomes)} runs finished")
    return 1 if failed else 0


def main(argv=None) -> int:
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["report"]:
        report_parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.four_arrays report")
        report_parser.add_argument("--out", default="build/sizing/four_arrays")
        report_parser.add_argument("--time-step", default="build/sizing/time_step")
        report_parser.add_argument("--report", default="doc/sizing.md")
        report_args = report_parser.parse_args(argv[1:])
        commit, dirty = git_state()
        text = markdown(load(Path(report_args.out), Path(report_args.time_step)),
                        commit + (" with uncommitted changes" if dirty else ""))
        Path(report_args.report).write_text(text)
        print(report_args.report)
        return 0
    if argv[:1] == ["all"]:
        # The chosen design at the probes and the hand's extremes with every run, the other
        # attempts at tt and the extremes with energy and delay, the O-only redesign's LSB
        # over the grid, then the hand equations and the hand search. A failed run is still
        # reported, so every step runs and the worst status is kept.
        out = argv[1:]
        chosen = chosen_index()
        status = [main([str(chosen), "--chosen", "--points", "probes", *out])]
        for index in range(1, len(ATTEMPTS) + 1):
            if index != chosen:
                status.append(main([str(index), "--points", "ends", "--only", "codes",
                                    "energy", "delay", *out]))
        status += [main(["redesign", *out]), main(["hand", *out]), search.main(out)]
        return max(status)
    if argv[:1] == ["redesign"]:
        redesign_parser = argparse.ArgumentParser(
            prog="python3 -m inirow_cells.sizing.four_arrays redesign")
        redesign_parser.add_argument("--out", default="build/sizing/four_arrays")
        redesign_parser.add_argument("--workers", type=int, default=8)
        redesign_args = redesign_parser.parse_args(argv[1:])
        return run_jobs("redesign", redesign_jobs(Path(redesign_args.out)),
                        redesign_args.workers)
    if argv[:1] == ["hand"]:
        hand_parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.four_arrays hand")
        hand_parser.add_argument("--out", default="build/sizing/four_arrays")
        hand_parser.add_argument("--workers", type=int, default=2)
        hand_args = hand_parser.parse_args(argv[1:])
        print(hand_figures(Path(hand_args.out), hand_args.workers))
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.four_arrays")
    parser.add_argument("attempt", type=int, help="attempt number, from 1")
    parser.add_argument("--chosen", action="store_true")
    parser.add_argument("--only", choices=("codes", "energy", "delay", "doubled_lsb",
                                           "time_step"), nargs="*")
    parser.add_argument("--points", choices=("grid", "probes", "ends"), default="grid",
                        help="the 45 grid points, the probes and the hand's extremes, or tt "
                             "and the hand's extremes")
    parser.add_argument("--out", default="build/sizing/four_arrays")
    parser.add_argument("--workers", type=int, default=8)
    args = parser.parse_args(argv)
    if not 1 <= args.attempt <= len(ATTEMPTS):
        print(f"error: attempt {args.attempt} is not 1 to {len(ATTEMPTS)}", file=sys.stderr)
        return 1
    _, sizes = ATTEMPTS[args.attempt - 1]
    points = {"grid": grid.grid(), "probes": grid.probes() + grid.extremes(),
              "ends": [grid.point("tt", 1.8, 27)] + grid.extremes()}[args.points]
    jobs = jobs_of(args.attempt, sizes, Path(args.out), args.chosen, points)
    if args.only:
        jobs = [(key, job) for key, job in jobs if key[0] in args.only]
    return run_jobs(f"attempt {args.attempt}", jobs, args.workers)


if __name__ == "__main__":
    sys.exit(main())
