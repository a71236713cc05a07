"""Seven-bit comparator candidates on the schematic over the whole grid."""
from __future__ import annotations

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

from ..benches import run as bench_run
from ..benches.render import render_bench
from ..conditions import CORNERS
from ..blocks.comparator import TrimmedComparator, complement_line, control_line
from ..netlist.render import render_cell
from ..sizes import COMPARATOR, SIX_BIT_FOUR_ARRAYS, Fet
from ..revision import git_state
from . import grid, report
from . import comparator as hand

BITS = 7
TOP = 2 ** BITS - 1

# The LSB, every carry 2^k - 1 to 2^k and the top code
CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)

# Time-step pairs on the chosen schematic: the largest carry and the top codes
STEP_PAIRS = ((63, 64), (126, 127))
STEP_POINTS = (grid.point("sf", 1.98, 125), grid.point("fs", 1.62, -40))

# Half the full bracket of the time-step runs (mV). Seven bits' own bracket, 172.4 mV, needs 18
# halvings to reach 0.002 mV against the runs' 17, and no threshold here passes 80 mV.
STEP_BRACKET_MV = 100.0

# The doubled-LSB fault's strongest corner
DOUBLED_POINT = grid.point("sf", 1.98, 125)

# Where the four-array schematic had its largest LSB and its least range, with tt
SCREEN_POINTS = hand.SEVEN_BIT_POINTS

BASE = dataclasses.replace(SIX_BIT_FOUR_ARRAYS, bits=BITS)
LIGHT = {"tail": Fet(1.5, 0.15, 2), "latch_n": Fet(0.7, 0.15, 2),
         "latch_p": Fet(0.5, 0.15, 2), "nor_n": Fet(0.42, 0.15, 1),
         "nor_p": Fet(0.84, 0.15, 1)}

# Candidates in the order they were tried: what changed from the six-bit four-array sizes
CANDIDATES = [
    ("the four-array sizes with seven bits, minimum nfet units", BASE),
    ("pfet units on X", dataclasses.replace(BASE, unit_kind_x="p")),
    ("lighter fixed parts: tail 2 x 1.5/0.15, latch n 2 x 0.7, latch p 2 x 0.5, NOR 0.42/0.84",
     dataclasses.replace(BASE, **LIGHT)),
    ("pair 4 x 2/0.3, a higher Id/gm", dataclasses.replace(BASE, pair=Fet(2.0, 0.3, 4))),
    ("pfet units on X with the lighter fixed parts",
     dataclasses.replace(BASE, unit_kind_x="p", **LIGHT)),
    ("pfet units on X, the lighter fixed parts and pair 4 x 2/0.3",
     dataclasses.replace(BASE, unit_kind_x="p", pair=Fet(2.0, 0.3, 4), **LIGHT)),
]

RAILS = ("VSS", "VDD")


def without_idle(netlist: str) -> str:
    """The netlist without devices whose four terminals sit on one rail. The arrays' padding
    dummies are such devices: they carry no current and load no net, but triple the time
    of a clock cycle."""
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        if (line.startswith("X") and len(fields) > 5 and fields[1] in RAILS
                and fields[1:5] == [fields[1]] * 4):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def doubled_lsb(netlist: str) -> str:
    """The netlist with every bit-0 trim unit on X and O doubled, as the doubled-LSB fault's
    patch does to the block."""
    bit0 = {line(side, 0) for side in "pn" for line in (control_line, complement_line)}
    lines = []
    for line in netlist.splitlines():
        lines.append(line)
        fields = line.split()
        if (len(fields) > 4 and fields[0].startswith("XCAP") and fields[1] in bit0
                and fields[3] == fields[1] and fields[2] not in RAILS):
            lines.append(" ".join([fields[0] + "_TWICE"] + fields[1:]))
    return "\n".join(lines) + "\n"


# The wiring budget a node before drawing (F)
NODE_WIRING = 8e-15
NODES = ("xp", "xn", "op", "on")


def with_wiring(netlist: str, farads: float = NODE_WIRING, cell: str = "trimmed_comparator") -> str:
    """The netlist with a capacitor to VSS on each of XP, XN, OP and ON inside the cell, the
    wiring that the layout may add to each node."""
    lines = netlist.splitlines()
    inside = False
    for number, line in enumerate(lines):
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt":
            inside = fields[1] == cell
        elif inside and fields[:1] and fields[0].lower() == ".ends":
            wires = [f"Cwiring_{node} {node} VSS {farads:g}" for node in NODES]
            return "\n".join(lines[:number] + wires + lines[number:]) + "\n"
    raise report.ReportError(f"no .subckt {cell} with its .ends in the netlist")


def netlist_of(sizes) -> str:
    return without_idle(render_cell(TrimmedComparator.of(sizes)))


def codes_job(folder: Path, netlist: str, point, codes=CODES, **settings) -> bench_run.Job:
    # The schematic is symmetric, so code 0's threshold is searched from zero
    deck = grid.codes_deck(BITS, codes, first_guess=0.0, **(settings or grid.SIZING))
    return bench_run.Job(folder, deck, netlist, point,
                         grid.steps_bound(len(codes), grid.FIFTH_COST))


def jobs_of(index: int, sizes, out: Path, points, chosen: bool = False
            ) -> list[tuple[tuple, bench_run.Job]]:
    """One candidate's runs: the codes at the points, energy at tt and delay at ss_hot, and
    for the chosen design the doubled-LSB step and the time-step comparison."""
    netlist = netlist_of(sizes)
    folder = Path(out) / f"candidate_{index}"
    settings = grid.SIZING
    jobs = [(("codes", p.name), codes_job(folder / "codes" / p.name, netlist, p))
            for p in points]
    for bench, corner in (("energy", "tt"), ("delay", "ss_hot")):
        jobs.append(((bench, corner),
                     bench_run.Job(folder / bench / corner,
                                   render_bench(bench, BITS, **settings), netlist, corner,
                                   grid.FIFTH_COST * bench_run.steps_bound(bench, BITS))))
    jobs.append((("delay_wired", "ss_hot"),
                 bench_run.Job(folder / "delay_wired" / "ss_hot",
                               render_bench("delay", BITS, **settings), with_wiring(netlist),
                               "ss_hot", grid.FIFTH_COST * bench_run.steps_bound("delay", BITS))))
    if not chosen:
        return jobs

    doubled = grid.codes_deck(BITS, (0, 1), first_guess=0.0, **settings)
    jobs.append((("doubled_lsb", DOUBLED_POINT.name),
                 bench_run.Job(folder / "doubled_lsb" / DOUBLED_POINT.name, doubled,
                               doubled_lsb(netlist), DOUBLED_POINT,
                               grid.steps_bound(2, grid.FIFTH_COST))))
    for which, chosen_settings in (("chosen", settings), ("fifth", grid.fifth(settings))):
        for p in STEP_POINTS:
            for pair in STEP_PAIRS:
                deck = grid.codes_deck(BITS, pair, step_guess=0.4,
                                       resolution=grid.STEP_RESOLUTION,
                                       bracket=STEP_BRACKET_MV, **chosen_settings)
                label = f"{pair[0]}_{pair[1]}"
                jobs.append((("time_step", which, p.name, label),
                             bench_run.Job(folder / "time_step" / which / p.name / label,
                                           deck, netlist, p,
                                           grid.steps_bound(2, 4 * grid.FIFTH_COST))))
    return jobs


def idle_check_jobs(out: Path) -> list[tuple[tuple, bench_run.Job]]:
    """The first candidate with and without its idle devices at two points, to show that
    dropping them moves no threshold."""
    sizes = CANDIDATES[0][1]
    whole = render_cell(TrimmedComparator.of(sizes))
    jobs = []
    for label, netlist in (("whole", whole), ("without_idle", without_idle(whole))):
        for p in (DOUBLED_POINT, grid.point("fs", 1.62, -40)):
            jobs.append((("idle", label, p.name),
                         codes_job(Path(out) / "idle" / label / p.name, netlist, p,
                                   codes=(0, 1, 63, 64, 127))))
    return jobs


# Reading the runs

CARRIES = (2, 4, 8, 16, 32, 64)
CHOSEN: int | None = 5

# Candidates run on the whole grid: pfet units on X, the pair at a higher Id/gm, and the
# chosen design with the lighter fixed parts. The others ran at the screen's points only.
ON_THE_GRID = (2, 4, 5)


def record(key: tuple, outcome) -> dict:
    row = {"key": list(key), "seconds": round(outcome.seconds, 1)}
    if (Path(outcome.folder) / bench_run.OUTPUT).is_file():
        row["cycles"] = grid.cycles(outcome.folder)
    if outcome.error is not None:
        row["error"] = str(outcome.error)
    else:
        row["figures"] = outcome.figures
    return row


def kept(jobs: list[tuple[tuple, bench_run.Job]]) -> dict[tuple, dict]:
    """Rows of every job whose folder holds a finished run of the deck and netlist that the
    code renders now. A run of an older deck counts as not run, a failed one as failed."""
    rows = {}
    for key, job in jobs:
        outcome = grid.reused(job)
        if outcome is not None:
            rows[key] = record(key, outcome)
        elif (Path(job.folder) / bench_run.ERRORS).is_file():
            out, err = bench_run.streams(job.folder)
            said = bench_run.failures(out)[:1] or [bench_run.first_error(out, err)]
            rows[key] = {"key": list(key), "seconds": 0.0,
                         "error": said[0] or "did not finish"}
    return rows


def load(out: Path) -> dict:
    """Every candidate's kept runs, the idle check's and the hand figures."""
    runs = {index: kept(jobs_of(index, sizes, out, grid.grid(), index == CHOSEN))
            for index, (_, sizes) in enumerate(CANDIDATES, start=1)}
    return {"runs": runs, "idle": kept(idle_check_jobs(out)),
            "hand": report.read_json(Path(out) / "hand.json")}


# The chosen design's simulated figures, which the hand model's tests are held to
FIGURES = "tests/cases/seven_bit_chosen_runs.json"


def chosen_figures(runs: dict[tuple, dict]) -> dict:
    """LSB and range at the screen's points, energy at tt and delay at ss_hot. A point, energy
    or delay not run fails."""
    figures = report.grid_figures(runs, CODES, TOP)
    out = {"generated_by": "python3 -m inirow_cells.sizing.seven_bits figures",
           "candidate": CHOSEN, "points": {}}
    for p in SCREEN_POINTS:
        found = figures.get(p.name)
        if not found:
            raise report.ReportError(f"candidate {CHOSEN}: no codes run at {p.name}")
        out["points"][p.name] = {"lsb_mv": found["lsb"], "range_mv": found["range"]}
    for key, name in ((("energy", "tt"), "per_decision_fj"), (("delay", "ss_hot"), "decision_ns")):
        value = report.figure(runs, key, name)
        if value is None:
            raise report.ReportError(f"candidate {CHOSEN}: no {name} from {key[0]}")
        out[name] = value
    return out


# The report

SIZE_ROWS = [("input pair (a side)", "pair", "nfet"), ("tail", "tail", "nfet"),
             ("latch nfets (a side)", "latch_n", "nfet"), ("latch pfets (a side)", "latch_p", "pfet"),
             ("reset switches", "reset", "pfet"), ("output buffers", "buffer_n", "nfet"),
             ("output buffers", "buffer_p", "pfet"), ("NOR gates", "nor_n", "nfet"),
             ("NOR gates", "nor_p", "pfet")]


def number(value, digits: int = 3) -> str:
    return "not run" if value is None else f"{value:.{digits}f}"


def sizes_table(chosen, signed) -> list[str]:
    lines = ["| part | device | W (um) | L (um) | fingers | six-bit W | six-bit L | six-bit fingers |",
             "|---|---|---|---|---|---|---|---|"]
    for name, field, kind in SIZE_ROWS:
        a, b = getattr(chosen, field), getattr(signed, field)
        lines.append(f"| {name} | {kind} | {a.w:g} | {a.l:g} | {a.fingers} | {b.w:g} | {b.l:g} "
                     f"| {b.fingers} |")
    kinds = {"n": "nfet", "p": "pfet"}
    for node, width, kind in (("X", "unit_w_x", chosen.unit_kind_x), ("O", "unit_w_o", "n")):
        lines.append(f"| trim unit, {node} node | {kinds[kind]} | {getattr(chosen, width):g} "
                     f"| {chosen.unit_l:g} | 2^k a bit | {getattr(signed, width):g} "
                     f"| {signed.unit_l:g} | 2^k a bit |")
    return lines


def gate_of(figures: dict[str, dict | None]) -> dict:
    """The gate's verdict over the points run, with the ratio of least range to largest step."""
    done = {n: f for n, f in figures.items() if f}
    if not done:
        return {"forward": False, "ratio": None, "largest": None, "largest_at": None,
                "range": None, "range_at": None, "points": 0, "failed": len(figures)}
    verdict = grid.goes_forward(figures)
    return dict(verdict, ratio=verdict["range"] / verdict["largest"], points=len(done),
                failed=len(figures) - len(done))


def candidates_table(runs: dict[int, dict]) -> list[str]:
    lines = ["| candidate | change from the six-bit four-array sizes | points | largest step (mV) "
             "| least range (mV) | range over step | energy at tt (fJ) | delay at ss_hot (ns) "
             "| with 8 fF a node (ns) | goes forward |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for index, (label, _) in enumerate(CANDIDATES, start=1):
        figures = report.grid_figures(runs[index], CODES, TOP)
        gate = gate_of(figures)
        energy = report.figure(runs[index], ("energy", "tt"), "per_decision_fj")
        delay = report.figure(runs[index], ("delay", "ss_hot"), "decision_ns")
        wired = report.figure(runs[index], ("delay_wired", "ss_hot"), "decision_ns")
        whole = gate["points"] == len(grid.grid())
        verdict = ("yes" if gate["forward"] else "no") if whole else "not on the whole grid"
        lines.append(
            f"| {index} | {label} | {gate['points']} | {number(gate['largest'])} "
            f"({gate['largest_at']}) | {number(gate['range'], 1)} ({gate['range_at']}) "
            f"| {number(gate['ratio'], 1)} | {number(energy, 1)} | {number(delay, 2)} "
            f"| {number(wired, 2)} | {verdict} |")
    return lines


# What the time step must hold: the resolution of the sizing runs' thresholds
CONVERGED_MV = 0.02


def converged_text(worst: float | None) -> str:
    if worst is None:
        return ("A run of the comparison failed or did not run, so the time step is not shown "
                "converged.")
    verdict = ("so the sizing runs' error control is converged on this schematic"
               if worst < CONVERGED_MV else "so the sizing runs' error control is not converged "
               "on this schematic")
    return (f"The largest difference is {worst:.4f} mV against the {CONVERGED_MV} mV resolution "
            f"of the thresholds, {verdict}.")


def gate_corner_of(point: str | None) -> str | None:
    """The gate corner at a grid point's conditions, or None."""
    for corner in CORNERS.values():
        if point == grid.point_name(corner.process, corner.vdd, corner.temp):
            return corner.name
    return None


def corner_text(point: str | None) -> str:
    if point is None:
        return ""
    corner = gate_corner_of(point)
    if corner:
        return f"The largest step lies at the gate corner {corner}, where CI's trim sweep sees it."
    return (f"The largest step lies at {point}, which is not a gate corner, so CI's trim sweep "
            "will not see it. Only the whole grid of `make corners-full` judges it there.")


# The lighter candidate that the delay with wiring rules out
LIGHTER = 6


def choice_text(runs: dict[int, dict]) -> list[str]:
    """Why the chosen candidate and not the lighter one."""
    def read(index, key, name):
        return report.figure(runs[index], key, name)

    energy = {i: read(i, ("energy", "tt"), "per_decision_fj") for i in (CHOSEN, LIGHTER)}
    wired = {i: read(i, ("delay_wired", "ss_hot"), "decision_ns") for i in (CHOSEN, LIGHTER)}
    return [
        "Pfet units on X narrow the LSB's spread over the grid and cut the off load of the X "
        "arrays, and the lighter latch and NOR gates cut the fixed parts. A shorter pair (four "
        "fingers) raises Id/gm, and so the step, and lightens the X nodes, but it starves the "
        f"tail at ss_hot. Candidate {LIGHTER} spends {number(energy[LIGHTER], 1)} fJ, but with "
        f"8 fF of wiring on each node it decides in {number(wired[LIGHTER], 2)} ns at ss_hot, "
        "which leaves no room for the wiring of the clock and output nets under the 3 ns row. "
        f"Candidate {CHOSEN} spends {number(energy[CHOSEN], 1)} fJ and decides in "
        f"{number(wired[CHOSEN], 2)} ns with the same wiring, so it is the one chosen.",
        "",
    ]


def time_step_table(runs: dict[tuple, dict]) -> tuple[list[str], float | None]:
    rows = report.own_time_step(runs)
    for row in rows:
        row["netlist"] = "schematic"
    return report.time_step_rows(rows)


def idle_table(idle: dict[tuple, dict]) -> tuple[list[str], float | None]:
    """Thresholds of the whole netlist and of the one without idle devices, by point and code,
    with the largest difference. A missing run fails the comparison."""
    codes = (0, 1, 63, 64, 127)
    lines = ["| point | code | whole netlist (mV) | without idle devices (mV) | difference (mV) |",
             "|---|---|---|---|---|"]
    worst = 0.0
    for p in (DOUBLED_POINT, grid.point("fs", 1.62, -40)):
        whole = idle.get(("idle", "whole", p.name), {}).get("figures")
        lean = idle.get(("idle", "without_idle", p.name), {}).get("figures")
        for code in codes:
            if whole is None or lean is None:
                lines.append(f"| {p.name} | {code} | not run | not run | not run |")
                worst = None
                continue
            a, b = (grid.thresholds(f, codes)[code] for f in (whole, lean))
            if worst is not None:
                worst = max(worst, abs(a - b))
            lines.append(f"| {p.name} | {code} | {a:.4f} | {b:.4f} | {a - b:+.4f} |")
    return lines, worst


def idle_seconds(idle: dict[tuple, dict]) -> dict[str, float]:
    return {label: sum(row["seconds"] for key, row in idle.items() if key[1] == label)
            for label in ("whole", "without_idle")}


def markdown(data: dict, commit: str) -> str:
    runs = data["runs"]
    if CHOSEN is None:
        raise report.ReportError("no candidate is chosen")
    chosen_runs = runs[CHOSEN]
    chosen_figures = report.grid_figures(chosen_runs, CODES, TOP)
    gate = gate_of(chosen_figures)
    energy = report.figure(chosen_runs, ("energy", "tt"), "per_decision_fj")
    delay = report.figure(chosen_runs, ("delay", "ss_hot"), "decision_ns")
    doubled = report.figure(chosen_runs, ("doubled_lsb", DOUBLED_POINT.name), "th_p1_mv")
    doubled_zero = report.figure(chosen_runs, ("doubled_lsb", DOUBLED_POINT.name), "th_p0_mv")
    patched = None if doubled is None or doubled_zero is None else doubled - doubled_zero
    step_lines, step_worst = time_step_table(chosen_runs)
    idle_lines, idle_worst = idle_table(data["idle"])
    seconds = idle_seconds(data["idle"])
    label, sizes = CANDIDATES[CHOSEN - 1]

    lines = [
        "# Sizing of the seven-bit comparator",
        "",
        "Generated by `python3 -m inirow_cells.sizing.seven_bits report` (`make sizing`) from "
        "the hand equations in `inirow_cells/sizing/comparator.py` and the runs under "
        f"`build/sizing/seven_bits/`, at commit {commit}. A run counts only where its folder "
        "holds the deck and the netlist that this code renders. Edits are lost on the next run.",
        "",
        "## The design",
        "",
        "Each magnitude bit k of the signed trim code (-127 to 127) drives 2^k units on its "
        "side's X node and 2^k on its O node, in one fixed ratio. The latch precharges all four "
        "nodes to VDD. An nfet unit is on while its control line is low. A pfet unit on X has "
        "its body at VDD and sits on a complement line, which is high while the bit is on, so "
        f"it adds its channel late in the X node's fall. The chosen design is candidate {CHOSEN} "
        f"({label}). It replaces `FOUR_ARRAYS` in `inirow_cells/sizes.py`. CI still signs off "
        "the six-bit cell until the seven-bit cell is laid out.",
        "",
    ] + sizes_table(sizes, COMPARATOR) + [
        "",
        f"The gate is a largest step of at most {grid.STEP_LIMIT} mV and a range of at least "
        f"{grid.RANGE_LIMIT} mV at each of the 45 grid points, 5 % inside the rows, so the "
        f"least range over the largest step must be at least "
        f"{grid.RANGE_LIMIT / grid.STEP_LIMIT:.1f}. Over the "
        f"{gate['points']} points run, the chosen design steps {number(gate['largest'])} mV at "
        f"most ({gate['largest_at']}) and its least range is {number(gate['range'], 1)} mV "
        f"({gate['range_at']}), a ratio of {number(gate['ratio'], 1)}. It spends "
        f"{number(energy, 1)} fJ a decision at tt at its worst code and decides in "
        f"{number(delay, 2)} ns at ss_hot. {corner_text(gate['largest_at'])}",
        "",
        "## Candidates",
        "",
        "Each candidate was run at the sizing runs' error control (relative tolerance "
        f"{grid.SIZING['relative_tolerance']:g}, thresholds to 0.02 mV) at codes "
        f"{', '.join(str(c) for c in CODES)}. The energy is the worst of codes -127, 0 and 127 "
        "at tt, and the delay the worst code's at ss_hot.",
        "",
    ] + candidates_table(runs) + [
        "",
    ] + choice_text(runs) + [
        "## The chosen design over the grid",
        "",
        "LSB, each carry 2^k - 1 to 2^k, the largest and least step of those codes, and the "
        "range (the threshold at code 127), in mV.",
        "",
    ] + report.grid_rows(chosen_figures, CARRIES) + [
        "",
    ] + hand_section(data["hand"], runs) + [
        "## The doubled-LSB catch",
        "",
        "The doubled-LSB fault doubles every bit-0 unit on X and O. On the chosen schematic at "
        f"{DOUBLED_POINT.name} its step from code 0 to 1 is {number(patched)} mV against the "
        f"1.2 mV row, where the design's own is "
        f"{number((chosen_figures.get(DOUBLED_POINT.name) or {}).get('lsb'))} mV.",
        "",
        "## The time step",
        "",
        "Each threshold is resolved to 0.002 mV at the sizing runs' error control and again "
        "with the largest step and the relative tolerance both a fifth, at the carry from 63 to "
        "64 and the top codes.",
        "",
    ] + step_lines + [
        "",
        converged_text(step_worst),
        "",
        "## Idle devices",
        "",
        "The arrays pad their rows with dummies whose four terminals sit on a rail. They carry "
        "no current and load no net, so the sizing runs leave them out. The first candidate "
        "with and without them:",
        "",
    ] + idle_lines + [
        "",
        f"The largest difference is {number(idle_worst, 4)} mV. These runs took "
        f"{seconds['whole']:.0f} s with the idle devices and {seconds['without_idle']:.0f} s "
        "without.",
        "",
    ]
    return "\n".join(lines)


def top_steps(runs: dict[tuple, dict]) -> dict[str, float]:
    """The step from code 126 to 127 (mV) by point, from the time-step runs at the sizing
    runs' control."""
    out = {}
    for p in STEP_POINTS:
        row = runs.get(("time_step", "chosen", p.name, "126_127"))
        if row and "figures" in row:
            th = grid.thresholds(row["figures"], (126, 127))
            out[p.name] = th[127] - th[126]
    return out


def steps_beside(chosen: dict, runs: dict[tuple, dict]) -> list[str]:
    """The chosen design's LSB, carry from 63 to 64, top step and range at each hand point,
    by hand over simulated."""
    figures = report.grid_figures(runs, CODES, TOP)
    top = top_steps(runs)
    lines = [f"At each of the hand's points, candidate {CHOSEN} by hand over simulated (mV). The "
             "top step, from code 126 to 127, comes from the time-step runs, so it is simulated "
             "at two points only.",
             "",
             "| point | LSB | 63 to 64 | top step | range |",
             "|---|---|---|---|---|"]
    for name, mine in chosen["points"].items():
        sim = figures.get(name) or {}
        lines.append(
            f"| {name} | {mine['lsb_mv']:.3f} / {number(sim.get('lsb'))} "
            f"| {mine['carries_mv']['63_64']:.3f} / "
            f"{number((sim.get('carries') or {}).get(64))} "
            f"| {mine['step_top_mv']:.3f} / {number(top.get(name))} "
            f"| {mine['range_mv']:.1f} / {number(sim.get('range'), 1)} |")
    return lines + [""]


PARTS = (("arrays_on", "arrays, units on"), ("arrays_off", "arrays, every unit's off load"),
         ("nodes", "X and O nodes without arrays"), ("clock", "clock"),
         ("outputs", "buffers, SR latch and loads"), ("complement", "complement inverters"))


def hand_of(hand: dict, index: int) -> dict:
    try:
        return hand["candidates"][str(index)]
    except (KeyError, TypeError):
        raise report.ReportError(f"no hand figures for candidate {index}") from None


def sizes_text(changed: dict) -> str:
    return ", ".join(f"{part.replace('_', ' ')} {f['fingers']} x {f['w']:g}/{f['l']:g}"
                     for part, f in changed.items())


def hand_section(hand: dict, runs: dict) -> list[str]:
    """Each candidate's hand figures beside its runs, the chosen design's energy by part and
    the floor."""
    lines = [
        "## Hand equations beside the runs",
        "",
        "The hand model (`python3 -m inirow_cells.sizing.seven_bits hand`) takes each "
        "candidate at five points. Each cell is the hand figure over the simulated one at the "
        "same point.",
        "",
        "| candidate | largest LSB (mV) | least LSB (mV) | least range (mV) | energy at tt (fJ) "
        "| delay at ss_hot (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for index in range(1, len(CANDIDATES) + 1):
        mine = hand_of(hand, index)
        figures = report.grid_figures(runs[index], CODES, TOP)

        def simulated(point: str, name: str):
            return (figures.get(point) or {}).get(name)

        strong, weak, least = (mine["lsb_strongest"], mine["lsb_weakest"], mine["range_least"])
        energy = report.figure(runs[index], ("energy", "tt"), "per_decision_fj")
        delay = report.figure(runs[index], ("delay", "ss_hot"), "decision_ns")
        lines.append(
            f"| {index} | {strong['mv']:.3f} / {number(simulated(strong['point'], 'lsb'))} "
            f"({strong['point']}) | {weak['mv']:.3f} / {number(simulated(weak['point'], 'lsb'))} "
            f"({weak['point']}) | {least['mv']:.1f} / "
            f"{number(simulated(least['point'], 'range'), 1)} ({least['point']}) "
            f"| {mine['energy_fj']['total']:.1f} / {number(energy, 1)} "
            f"| {mine['delay_ns']:.2f} / {number(delay, 2)} |")
    chosen = hand_of(hand, CHOSEN)
    energy = report.figure(runs[CHOSEN], ("energy", "tt"), "per_decision_fj")
    lines += [""] + steps_beside(chosen, runs[CHOSEN])
    lines += [
        "",
        "### Energy by part",
        "",
        f"By hand, candidate {CHOSEN} spends at tt and code 127:",
        "",
        "| part | hand (fJ) |",
        "|---|---|",
    ] + [f"| {label} | {chosen['energy_fj'][key]:.1f} |" for key, label in PARTS] + [
        f"| total | {chosen['energy_fj']['total']:.1f} |",
        "",
        f"The energy bench reads {number(energy, 1)} fJ at the worst code. The arrays take "
        f"{100 * chosen['arrays_share']:.0f} % of the hand total. Every unit costs its off "
        "load each decision whether its bit is on or not, and 4 x 127 units of the least size "
        "that can be drawn (0.42 x 0.15 um) already spend more than the 400 fJ row.",
        "",
        "### The floor",
        "",
        "The hand model searched designs with units of the least size, shrinking the pair, the "
        "tail and the latch, and kept the lightest that holds the step and range gate at the "
        "five points. With the delay row as well:",
        "",
        "| X units | delay row kept | energy (fJ) | arrays' share | largest step (mV) "
        "| least range (mV) | delay at ss_hot (ns) | sizes changed from candidate 1 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for floor in hand["floor"]:
        lines.append(
            f"| {floor['unit_kind_x']}fet | {'yes' if floor['delay_limit_ns'] else 'no'} "
            f"| {floor['energy_fj']['total']:.1f} | {100 * floor['arrays_share']:.0f} % "
            f"| {floor['step_largest']['mv']:.3f} | {floor['range_least']['mv']:.1f} "
            f"| {floor['delay_ns']:.2f} | {sizes_text(floor['changed_from_base'])} |")
    kept_delay = [f for f in hand["floor"]
                  if f["delay_limit_ns"] and f["unit_kind_x"] == chosen["unit_kind_x"]]
    if kept_delay:
        floor = kept_delay[0]
        lines += [
            "",
            f"The lightest design with {chosen['unit_kind_x']}fet units on X that keeps the "
            f"delay row spends {floor['energy_fj']['total']:.1f} fJ by hand, "
            f"{chosen['energy_fj']['total'] - floor['energy_fj']['total']:.1f} fJ below "
            f"candidate {CHOSEN}, but by hand it decides in {floor['delay_ns']:.2f} ns at ss_hot "
            "and leaves nothing for the wiring that the layout adds.",
        ]
    cost = chosen.get("pfet_x_cost")
    if cost:
        lines += [
            "",
            "### What pfet units on X cost",
            "",
            f"Each X array needs its own n-well, with a ring and a channel for its complement "
            f"lines, and each side needs {BITS} more inverters. By hand that adds about "
            f"{cost['area_um2']['total']:.0f} um2 to the {cost['cell_um2']:.0f} um2 of the "
            f"nfet cell as the generator draws it, and {cost['lines_added']} lines of about "
            f"{cost['wire_f'] * 1e15:.1f} fF each (met2 and met3 to substrate, coupling left "
            "out). Those lines stand still during a decision, so they cost no energy.",
        ]
    return lines + [""]


def run_jobs(label: str, jobs: list[tuple[tuple, bench_run.Job]], workers: int) -> int:
    """Run the jobs whose folders hold no finished run, and fail when one of them failed."""
    outcomes = grid.run_kept([job for _, job in jobs], workers)
    failed = [outcome.folder for outcome in outcomes if outcome.error is not None]
    for folder in failed:
        print(f"failed: {folder}", file=sys.stderr)
    print(f"{label}: {len(outcomes) - len(failed)} of {len(outcomes)} runs finished")
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.seven_bits")
    parser.add_argument("what", choices=("all", "candidate", "idle", "hand", "figures", "report"))
    parser.add_argument("index", type=int, nargs="*", help="candidates, from 1")
    parser.add_argument("--points", choices=("grid", "screen"), default="grid")
    parser.add_argument("--chosen", action="store_true")
    parser.add_argument("--only", nargs="*",
                        choices=("codes", "energy", "delay", "delay_wired", "doubled_lsb",
                                 "time_step"))
    parser.add_argument("--out", default="build/sizing/seven_bits")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--report", default="doc/sizing.md")
    args = parser.parse_args(argv)
    if args.what == "report":
        commit, dirty = git_state()
        text = markdown(load(Path(args.out)), commit + (" with uncommitted changes" if dirty else ""))
        Path(args.report).write_text(text)
        print(args.report)
        return 0
    if args.what == "all":
        # Every run, then the hand figures and the report. A failed run is still reported, so
        # every step runs and the worst status is kept.
        out = ["--out", args.out, "--workers", str(args.workers)]
        whole = [str(i) for i in ON_THE_GRID if i != CHOSEN]
        screened = [str(i) for i in range(1, len(CANDIDATES) + 1)
                    if i not in ON_THE_GRID and i != CHOSEN]
        status = [main(["candidate", str(CHOSEN), "--chosen", *out]),
                  main(["candidate", *whole, *out]),
                  main(["candidate", *screened, "--points", "screen", *out]),
                  main(["idle", *out]),
                  main(["hand", *out])]
        status.append(main(["report", *out, "--report", args.report]))
        return max(status)
    if args.what == "hand":
        # The floor's search takes most of its two minutes
        began = time.monotonic()
        figures = hand.seven_bit_report(CANDIDATES)
        path = Path(args.out) / "hand.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(figures, indent=1) + "\n")
        print(f"{path}: {len(figures['candidates'])} candidates in "
              f"{time.monotonic() - began:.0f} s")
        return 0
    if args.what == "figures":
        path = Path(FIGURES)
        path.write_text(json.dumps(chosen_figures(load(Path(args.out))["runs"][CHOSEN]),
                                   indent=1) + "\n")
        print(path)
        return 0
    if args.what == "idle":
        return run_jobs("idle", idle_check_jobs(Path(args.out)), args.workers)
    points = grid.grid() if args.points == "grid" else list(SCREEN_POINTS)
    jobs = []
    for index in args.index:
        if not 1 <= index <= len(CANDIDATES):
            print(f"error: candidate {index} is not 1 to {len(CANDIDATES)}", file=sys.stderr)
            return 1
        jobs += jobs_of(index, CANDIDATES[index - 1][1], Path(args.out), points, args.chosen)
    if args.only:
        jobs = [(key, job) for key, job in jobs if key[0] in args.only]
    return run_jobs(f"candidates {args.index}", jobs, args.workers)


if __name__ == "__main__":
    sys.exit(main())
