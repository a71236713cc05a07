"""Energy a decision of the comparator at tt, by supply and by part, beside C V^2 by hand."""
from __future__ import annotations

import argparse
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..benches import run as bench_run
from ..benches.render import render_bench
from ..cells import CELLS
from ..conditions import SETTINGS
from ..revision import git_state
from ..tech import DEVICES
from ..sizing import comparator as hand
from ..sizing.kit_devices import KitTableError
from . import layout_offset
from .layout_offset import wiring

CELL = "trimmed_comparator"
DESIGN = CELLS[CELL]
TOP = 2 ** DESIGN.bits - 1
CODES = (0, TOP)
CORNER = "tt"
NETLISTS = ("schematic", "extracted")
NAMES = {"schematic": "schematic", "extracted": "extracted cell"}
NODES = ("xp", "xn", "op", "on")
PARTS = ("reset_xp", "reset_xn", "reset_op", "reset_on", "latch", "output", "driver", "other")
WIRED = ("xp", "xn", "op", "on", "tail", "setp", "setn", "OUTP", "OUTN", "CLK")
MODELS = {spec["model"]: kind for kind, spec in DEVICES.items()}
TERMINALS = ("drain", "gate", "source", "body")
AGREEMENT = 0.25
METER_TOLERANCE = 0.002    # meters' sum against the VDD source, relative

# Report rows: label, and the swing that its hand figure takes
ROWS = {
    "xp": ("XP with its trim array and wiring",
           "falls by VDD, and refills its input devices' channel and half the tail"),
    "xn": ("XN with its trim array and wiring",
           "falls by VDD, and refills its input devices' channel and half the tail"),
    "op": ("OP with its trim array and wiring",
           "falls by VDD every other decision, and refills its latch nfets' channel"),
    "on": ("ON with its trim array and wiring",
           "falls by VDD every other decision, and refills its latch nfets' channel"),
    "latch": ("latch pfets", "restore the losing O node's dip"),
    "output": ("output stage, buffers and NOR gates", "one set line and one output rise"),
    "load": ("20 fF output loads", "one load rises"),
    "driver": ("control-line inverters", "no net charge"),
    "other": ("other: bodies, wiring to VDD", "no net charge"),
    "clock": ("clock driver, own supply", "CLK rises once"),
}
CORE = ("xp", "xn", "op", "on", "latch")
LEVELS = {
    "x_end": "X nodes at the end of evaluation",
    "winner_end": "winning O node at the end of evaluation",
    "loser_least": "losing O node, least level",
    "loser_end": "losing O node at the end of evaluation",
    "set_end": "winning side's set line at the end of evaluation",
    "tail_reset": "tail at the end of reset",
}


class StudyError(Exception):
    pass


# Metering the cell's supply

@dataclass(frozen=True)
class Rule:
    """A pfet of `part`: gate on one of `gates`, and its channel's other end on one of
    `partners` (any net when None)."""
    part: str
    gates: tuple[str, ...]
    partners: tuple[str, ...] | None = None

    def claims(self, gate: str, partner: str) -> bool:
        if not on_net(gate, self.gates):
            return False
        return self.partners is None or on_net(partner, self.partners)


def on_net(net: str, names) -> bool:
    # ngspice folds the case of node names
    return net.lower() in {name.lower() for name in names}


TRIM_PINS = tuple(f"t{side}[{k}]" for side in "pn" for k in range(DESIGN.bits))
RULES = (
    *(Rule(f"reset_{node}", ("CLK",), (node,)) for node in NODES),
    Rule("latch", ("op", "on"), ("op", "on")),
    Rule("output", ("op", "on"), ("setp", "setn")),
    Rule("output", ("setp", "setn", "OUTP", "OUTN")),
    Rule("driver", TRIM_PINS),
)


def claim(rules, gate: str, partner: str, where: str) -> str:
    parts = sorted({rule.part for rule in rules if rule.claims(gate, partner)})
    if not parts:
        raise StudyError(f"{where}: no part for a pfet with gate {gate} between VDD and "
                         f"{partner}")
    if len(parts) > 1:
        raise StudyError(f"{where}: parts {' and '.join(parts)} both claim a pfet with gate "
                         f"{gate} between VDD and {partner}")
    return parts[0]


def metered_device(fields: list[str], rules, counts: dict, where: str) -> list[str]:
    if len(fields) < 6 or fields[5].lower() not in MODELS:
        raise StudyError(f"{where}: garbled device line {' '.join(fields)!r}")
    kind = MODELS[fields[5].lower()]
    gate = fields[2]
    out = list(fields)
    for index in range(1, 5):
        if not on_net(fields[index], ["VDD"]):
            continue
        terminal = TERMINALS[index - 1]
        if kind == "p" and terminal == "body":
            part = "other"
        elif kind == "p" and terminal in ("drain", "source"):
            partner = fields[3 if index == 1 else 1]
            part = claim(rules, gate, partner, where)
        else:
            raise StudyError(f"{where}: no part for the {terminal} of {fields[0]} on VDD")
        out[index] = f"vdd_{part}"
        counts[part] += 1
    return out


def metered_line(line: str, rules, counts: dict, where: str) -> str:
    fields = line.split()
    if not fields or fields[0].startswith("*"):
        return line
    if fields[0].startswith("+"):
        raise StudyError(f"{where}: continued lines are not read")
    letter = fields[0][0].lower()
    if letter == "x":
        out = metered_device(fields, rules, counts, where)
    elif letter == "c":
        if len(fields) < 4:
            raise StudyError(f"{where}: garbled capacitor line {line.strip()!r}")
        out = list(fields)
        for index in (1, 2):
            if on_net(fields[index], ["VDD"]):
                out[index] = "vdd_other"
                counts["other"] += 1
    elif any(on_net(field, ["VDD"]) for field in fields[1:]):
        raise StudyError(f"{where}: element {fields[0]} on VDD is not read")
    else:
        return line
    return line if out == fields else " ".join(out)


def meter(text: str, rules=RULES, cell: str = CELL) -> tuple[str, dict[str, int]]:
    """The netlist with every VDD terminal of the cell on its part's net, each net fed from
    VDD through a 0 V source Vmeter_<part>, and the count of terminals each part took."""
    lines = text.splitlines()
    head = next((i for i, line in enumerate(lines)
                 if [field.lower() for field in line.split()[:2]] == [".subckt", cell.lower()]),
                None)
    if head is None:
        raise StudyError(f"no .subckt {cell} in the netlist")
    if head + 1 < len(lines) and lines[head + 1].lstrip().startswith("+"):
        raise StudyError(f"line {head + 2}: continued lines are not read")
    if not any(on_net(port, ["VDD"]) for port in lines[head].split()[2:]):
        raise StudyError(f"{cell} has no VDD port")

    counts = {part: 0 for part in PARTS}
    out = lines[:head + 1] + ["* VDD through a 0 V meter to each part"]
    out += [f"Vmeter_{part} VDD vdd_{part} 0" for part in PARTS]
    for number in range(head + 1, len(lines)):
        line = lines[number]
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            out += lines[number:]
            return "\n".join(out) + "\n", counts
        out.append(metered_line(line, rules, counts, f"line {number + 1}"))
    raise StudyError(f"{cell} has no .ends")


# Runs

def deck(bench: str, code: int, **changes) -> str:
    """A bench deck at one code; the study's only call of render_bench."""
    return render_bench(bench, DESIGN.bits, codes=[code], **changes)


def steps_bound() -> int:
    # A cycle of the energy transient at its 20 ps step took up to 6 s on the extracted cell,
    # so it counts as four of time_out's cycles
    return 2 + SETTINGS["max_steps"] + 4 * (SETTINGS["cycles"] + 1)


def jobs(netlists: dict[str, str], out: Path) -> tuple[list, list, dict]:
    """One run a netlist and code, its key, and the terminals each meter took by netlist."""
    found, keys, counts = [], [], {}
    for name, text in netlists.items():
        metered, counts[name] = meter(text)
        for code in CODES:
            found.append(bench_run.Job(out / f"{name}_code{code}",
                                       deck("energy_anatomy", code, meters=list(PARTS)),
                                       metered, CORNER, steps_bound()))
            keys.append((name, code))
    return found, keys, counts


# Reading the figures

def tag(code: int) -> str:
    return f"c{code}" if code >= 0 else f"cm{-code}"


def simulated_rows(figures: dict[str, float], code: int) -> dict[str, float]:
    """fJ a decision of each report row, the loads' share taken out of the output stage."""
    name = tag(code)
    wanted = [*PARTS, "vdd", "clock", "load"]
    missing = [f"{name}_{w}_fj" for w in wanted if f"{name}_{w}_fj" not in figures]
    if missing:
        raise StudyError(f"no {', '.join(missing)} printed")
    value = {w: figures[f"{name}_{w}_fj"] for w in wanted}
    total = sum(value[part] for part in PARTS)
    if abs(total - value["vdd"]) > METER_TOLERANCE * abs(value["vdd"]):
        raise StudyError(f"code {code}: the meters sum to {total:.1f} fJ, VDD gave "
                         f"{value['vdd']:.1f} fJ")
    rows = {node: value[f"reset_{node}"] for node in NODES}
    rows.update(latch=value["latch"], output=value["output"] - value["load"],
                load=value["load"], driver=value["driver"], other=value["other"],
                clock=value["clock"])
    return rows


def simulated_levels(figures: dict[str, float], code: int) -> dict[str, float]:
    """Node levels in V, the mean of the last two decisions."""
    name = tag(code)
    found: dict[str, list[float]] = {level: [] for level in LEVELS}
    for k in (SETTINGS["cycles"] - 1, SETTINGS["cycles"]):
        def read(what: str) -> float:
            key = f"{name}_k{k}_{what}_v"
            if key not in figures:
                raise StudyError(f"no {key} printed")
            return figures[key]

        op, on = read("op_end"), read("on_end")
        winner, loser = ("op", "on") if op < on else ("on", "op")
        found["x_end"] += [read("xp_end"), read("xn_end")]
        found["winner_end"].append(read(f"{winner}_end"))
        found["loser_least"].append(read(f"{loser}_min"))
        found["loser_end"].append(read(f"{loser}_end"))
        found["set_end"].append(read("setp_end" if winner == "op" else "setn_end"))
        found["tail_reset"].append(read("tail_reset"))
    return {level: statistics.mean(values) for level, values in found.items()}


# Hand side

def hand_levels(kit, corner) -> dict[str, float]:
    """Node levels in V that the hand figures assume: the losing O node dips to its decision
    value, and the pair lifts the tail through reset."""
    return {"x_end": 0.0, "winner_end": 0.0,
            "loser_least": hand.swings(kit, DESIGN, corner)["o_decision"],
            "loser_end": corner.vdd, "set_end": corner.vdd,
            "tail_reset": hand.tail_at_reset(kit, DESIGN, corner)}


def hand_parts(kit, d, corner, code: int, wire: dict[str, float]) -> dict[str, float]:
    """C V^2 a decision of each report row in fJ, wiring `wire` in fF by node."""
    parts = hand.energy_parts(kit, d, corner, code,
                              {net: value * 1e-15 for net, value in wire.items()})
    return {row: parts[row] * 1e15 for row in ROWS}


def agree(hand_total: float, simulated_total: float) -> bool:
    return abs(hand_total - simulated_total) <= AGREEMENT * abs(simulated_total)


# Report

METERS = {
    "reset_xp": "XP's reset pfet",
    "reset_xn": "XN's reset pfet",
    "reset_op": "OP's reset pfet",
    "reset_on": "ON's reset pfet",
    "latch": "the cross-coupled pfets",
    "output": "the pfets of the buffers and NOR gates",
    "driver": "the control-line inverters' pfets",
    "other": "pfet bodies and capacitors to VDD",
}


def cell(value: float | None, digits: int = 1) -> str:
    return "failed" if value is None else f"{value:,.{digits}f}"


def total(rows: dict[str, float] | None, names=tuple(ROWS)) -> float | None:
    return None if rows is None else sum(rows[name] for name in names)


def percent(fraction: float) -> str:
    return f"{fraction * 100:.0f} %"


def energy_table(code: int, hands: dict, sims: dict) -> list[str]:
    lines = ["| part | swing a decision, by hand | hand, schematic (fJ) | schematic (fJ) | "
             "hand, extracted (fJ) | extracted (fJ) |",
             "|---|---|---|---|---|---|"]

    def row(label: str, swing: str, names) -> str:
        cells = []
        for netlist in NETLISTS:
            cells += [cell(total(hands.get((netlist, code)), names)),
                      cell(total(sims.get((netlist, code)), names))]
        return f"| {label} | {swing} | " + " | ".join(cells) + " |"

    for name, (label, swing) in ROWS.items():
        lines.append(row(label, swing, (name,)))
    lines.append(row("XP, XN, OP, ON and latch pfets together", "", CORE))
    lines.append(row("VDD of the cell", "", tuple(r for r in ROWS if r != "clock")))
    lines.append(row("**total**", "", tuple(ROWS)))
    return lines


def largest_gap(hand_rows: dict, sim_rows: dict) -> str:
    name = max(ROWS, key=lambda r: abs(sim_rows[r] - hand_rows[r]))
    return f"{ROWS[name][0]}, {sim_rows[name]:,.1f} against {hand_rows[name]:,.1f} by hand"


def agreement(hands: dict, sims: dict) -> list[str]:
    limit = percent(AGREEMENT)
    lines = [f"| netlist | code | hand (fJ) | simulated (fJ) | hand / simulated | within {limit} "
             "| largest gap (fJ) |",
             "|---|---|---|---|---|---|---|"]
    outside = []
    for netlist in NETLISTS:
        for code in CODES:
            hand_rows, sim_rows = hands.get((netlist, code)), sims.get((netlist, code))
            if hand_rows is None or sim_rows is None:
                lines.append(f"| {netlist} | {code} | {cell(total(hand_rows))} | "
                             f"{cell(total(sim_rows))} | failed | failed | failed |")
                continue
            within = agree(total(hand_rows), total(sim_rows))
            if not within:
                outside.append(f"{netlist} at code {code}")
            lines.append(f"| {netlist} | {code} | {cell(total(hand_rows))} | "
                         f"{cell(total(sim_rows))} | {total(hand_rows) / total(sim_rows):.2f} | "
                         f"{'yes' if within else 'no'} | {largest_gap(hand_rows, sim_rows)} |")
    lines.append("")
    if outside:
        lines.append(f"The hand sum misses the simulated total by more than {limit} on "
                     f"{' and '.join(outside)}. The row of the largest gap names the term that "
                     "the hand figures miss.")
    elif all(sims.get((n, c)) is not None for n in NETLISTS for c in CODES):
        lines.append(f"The hand sum is within {limit} of the simulated total on both netlists "
                     "at both codes.")
    return lines


def on_units(hands: dict, sims: dict) -> list[str]:
    """What the top code's on units add to the P side, simulated and by hand."""
    side = ("xp", "op", "latch")
    lines = []
    for netlist in NETLISTS:
        found = [table.get((netlist, code)) for table in (sims, hands) for code in CODES]
        if any(rows is None for rows in found):
            continue
        sim_low, sim_top, hand_low, hand_top = (total(rows, side) for rows in found)
        lines.append(f"On the {NAMES[netlist]}, the rows of XP, OP and the latch pfets take "
                     f"{sim_top - sim_low:,.1f} fJ more at code {TOP} than at code 0, against "
                     f"{hand_top - hand_low:,.1f} fJ by hand.")
    if lines:
        lines.append(f"That is what the {TOP} on units add, by hand through `unit_on`.")
    return lines


def report(hands: dict, sims: dict, levels: dict, hand_level: dict, counts: dict, run: str,
           schematic_areas: bool, seconds: float | None, failures: list[str]) -> str:
    corner = bench_run.CORNERS[CORNER]
    lines = [
        "# Energy anatomy of the comparator",
        "",
        f"Generated by `make energy-anatomy` (inirow_cells/studies/energy_anatomy.py), run "
        f"{run}. Edits are lost on the next run.",
        "",
        f"We split the energy a decision of `{CELL}` at {CORNER}, {corner.vdd:g} V, by supply "
        "and by part, on the schematic and on the extracted cell, at code 0 and at the top "
        f"code {TOP}. The bench is the energy bench. Its inputs alternate by "
        f"{SETTINGS['swing'] / 2:g} mV about each code's own threshold, so that the outputs "
        f"toggle in every cycle, and the energy is taken over the {SETTINGS['cycles']} cycles "
        "after the first. Before the run, every VDD terminal of the cell is moved onto a net of "
        "its part, which VDD feeds through a 0 V meter. Parts are found by their connections, "
        "because extraction renumbers the devices.",
        "",
        "| meter | what it feeds | VDD terminals, schematic | VDD terminals, extracted |",
        "|---|---|---|---|",
    ]
    for part, what in METERS.items():
        found = [str(counts[n][part]) if n in counts else "failed" for n in NETLISTS]
        lines.append(f"| {part} | {what} | " + " | ".join(found) + " |")
    lines += [
        "",
        "The output loads are the bench's two 20 fF capacitors. Their row is the net charge "
        "into each load over the cycles in which it rises, at the supply, and it is taken out "
        "of the output stage's meter. The clock driver is the bench's inverter on its own "
        "supply.",
        "",
        "A hand figure is C V^2 of the part's nodes, scaled by the swing that the part sees in "
        "a decision. C comes from the capacitance functions of the hand model "
        "(`inirow_cells/sizing/comparator.py`), and for the extracted cell the extracted wiring "
        "of each node is added. Two channels add charge. The input devices' channel is full at "
        "the end of evaluation, when X and the tail are at 0 V, and empty at the end of reset, "
        "so the X node's reset pfet refills it in every decision. The winning side's latch "
        f"nfets do the same for its O node. At code {TOP} the P side's units are on, and each "
        "adds its channel.",
        "",
    ]
    for code in CODES:
        lines += [f"## Energy a decision at code {code}", ""]
        lines += energy_table(code, hands, sims)
        lines.append("")

    lines += [
        "## Node levels",
        "",
        "The swings of the hand figures are checked against these levels, each the mean of the "
        "last two decisions, one won by each side.",
        "",
        "| level | hand (V) | " + " | ".join(f"{n}, code {c} (V)" for n in NETLISTS
                                               for c in CODES) + " |",
        "|---|---|" + "---|" * (len(NETLISTS) * len(CODES)),
    ]
    for level, label in LEVELS.items():
        values = [cell(None if levels.get((n, c)) is None else levels[(n, c)][level], 3)
                  for n in NETLISTS for c in CODES]
        lines.append(f"| {label} | {hand_level[level]:.3f} | " + " | ".join(values) + " |")

    lines += ["", "## Hand sum against the simulation", ""]
    lines += agreement(hands, sims)
    units = on_units(hands, sims)
    if units:
        lines += [""] + [" ".join(units)]
    lines += [
        "",
        "The hand figures count the charge that capacitors and channels take from the supply. "
        "They leave out the current that flows through a pfet and an nfet together while a "
        "gate's input passes through the middle of the supply, as in the buffers, whose O "
        "inputs rise slowly through the small reset pfets, and in the NOR gates. We have not "
        "measured that current apart from the rest. In reset the latch nfets join each X node "
        "to its O node, so a reset pfet or a latch pfet charges part of another node. Charge "
        "moves between the rows of XP, XN, OP, ON and the latch pfets, and their sum is the "
        "figure to compare.",
    ]
    if not schematic_areas:
        lines += [
            "",
            "The schematic gives its devices no diffusion areas (ad, as, pd, ps), so its "
            "junctions are not the drawn ones, while the hand figures count the drawn ones.",
        ]
    if seconds is not None:
        lines += ["", f"All {len(NETLISTS) * len(CODES)} runs took {seconds:.0f} s wall, two "
                  "at a time."]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["No run failed."]
    lines.append("")
    return "\n".join(lines)


# Study

def has_areas(text: str) -> bool:
    return any(line.split()[:1] and line.split()[0][:1] in "xX" and " ad=" in line.lower()
               for line in text.splitlines())


def study(paths: dict[str, Path], out: Path, workers: int) -> tuple[str, bool]:
    """The report text, and whether every run gave its figures."""
    for path in paths.values():
        if not path.is_file():
            raise StudyError(f"{path} is missing")
    texts = {name: path.read_text() for name, path in paths.items()}
    kit = hand.read_kit()
    process, vdd, temp = hand.CORNERS[CORNER]
    corner = hand.Corner(process, vdd, temp)
    wire = {"schematic": {}, "extracted": wiring(texts["extracted"], WIRED)}

    found, keys, counts = jobs(texts, out)
    began = time.monotonic()
    outcomes = bench_run.run_many(found, workers)
    seconds = time.monotonic() - began

    hands, sims, levels, failures = {}, {}, {}, []
    for (netlist, code), outcome in zip(keys, outcomes):
        hands[(netlist, code)] = hand_parts(kit, DESIGN, corner, code, wire[netlist])
        try:
            figures = outcome.value()
            sims[(netlist, code)] = simulated_rows(figures, code)
            levels[(netlist, code)] = simulated_levels(figures, code)
        except (bench_run.BenchError, StudyError) as error:
            failures.append(f"{netlist} at code {code}: {error}")
            sims[(netlist, code)] = levels[(netlist, code)] = None
    head, dirty = git_state()
    run = head + (" with uncommitted changes" if dirty else ", from a clean tree")
    text = report(hands, sims, levels, hand_levels(kit, corner), counts, run,
                  has_areas(texts["schematic"]), seconds, failures)
    return text, not failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.studies.energy_anatomy")
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--extracted", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--report", type=Path)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        text, complete = study({"schematic": args.schematic, "extracted": args.extracted},
                               args.out, args.workers)
    except (StudyError, layout_offset.StudyError, bench_run.BenchError,
            hand.KitError, KitTableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
