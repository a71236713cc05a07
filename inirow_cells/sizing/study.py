"""Sizing study: the comparator's schematic benches at the five gate corners beside the hand
equations, written to doc/sizing.md."""
from __future__ import annotations

import argparse
import dataclasses
import re
import statistics
import sys
from pathlib import Path

from ..benches import run as bench_run
from ..benches.render import BENCHES, ENV, render_bench
from ..conditions import SETTINGS, bracket_mv
from .design import Fet
from ..cells import CELLS
from ..netlist.render import render_cell
from ..studies.pair_mismatch import git_state
from . import comparator as hand

CELL = "trimmed_comparator"
STEPS = re.compile(r"^bisection steps (\d+)", re.MULTILINE)
FALLBACKS = re.compile(r"^fallbacks to the full bracket (\d+)", re.MULTILINE)

# Sizes tried in the first study, each a change of the present design
LEAST_LATCH = {"latch_n": Fet(0.42, 0.15, 2), "latch_p": Fet(0.42, 0.15, 2)}
ATTEMPTS = [
    ("pair 4 x 2/0.5 um, tail 4 x 1/0.15 um, reset 0.84 um",
     {"pair": Fet(2.0, 0.5, 4), "tail": Fet(1.0, 0.15, 4), "reset": Fet(0.84, 0.15, 1)},
     "a strong tail raises the pair's overdrive and the LSB"),
    ("least latch devices, tail 1 x 1.25/0.15 um",
     {**LEAST_LATCH, "tail": Fet(1.25, 0.15, 1)},
     "the untrimmed offset spread grows (the design, above)"),
    ("pair 8 x 1/1.0 um, tail 1 x 0.6/0.15 um, least latch devices",
     {"pair": Fet(1.0, 1.0, 8), "tail": Fet(0.6, 0.15, 1), **LEAST_LATCH},
     "a narrow pair raises the overdrive and the LSB"),
]
OFFSET_SAMPLES = 12
OFFSET_CORNER = bench_run.Corner("tt_mm", "tt_mm", 1.8, 27)


def simulate(out: Path, workers: int) -> dict:
    """Every bench at every corner: figures, wall seconds and clock cycles of each run."""
    design = CELLS[CELL]
    netlist = render_cell(design)
    jobs, keys = [], []
    for bench in BENCHES:
        deck = render_bench(bench, design.bits)
        for corner in hand.CORNERS:
            folder = out / bench / corner
            jobs.append(bench_run.Job(folder, deck, netlist, corner,
                                      bench_run.steps_bound(bench, design.bits)))
            keys.append((bench, corner))
    outcomes = bench_run.run_many(jobs, workers)

    results = {}
    for (bench, corner), outcome in zip(keys, outcomes):
        text = (outcome.folder / "ngspice.out").read_text(errors="replace") \
            if (outcome.folder / "ngspice.out").is_file() else ""
        steps = STEPS.search(text)
        fallbacks = FALLBACKS.search(text)
        results[(bench, corner)] = {
            "figures": outcome.figures,
            "error": str(outcome.error) if outcome.error else None,
            "seconds": outcome.seconds,
            "cycles": int(steps.group(1)) if steps else None,
            "fallbacks": int(fallbacks.group(1)) if fallbacks else None,
        }
    return results


def explore(out: Path, workers: int) -> dict:
    """Energy and LSB of each attempt at tt, the chosen design without output loads, and the
    untrimmed offset spread of the chosen latch against the least one."""
    chosen = CELLS[CELL]
    designs = {"chosen": chosen}
    designs.update({f"attempt {k + 1}": dataclasses.replace(chosen, **change)
                    for k, (_, change, _) in enumerate(ATTEMPTS)})
    jobs, keys = [], []
    for label, design in designs.items():
        netlist = render_cell(design)
        slug = label.replace(" ", "_")
        if label != "chosen":
            for bench, corner, changes in (("energy", "tt", {}),
                                           ("trim_sweep", "tt", {"first": 0, "last": 1}),
                                           ("trim_sweep", "fs_hot", {"first": 0, "last": 1})):
                steps = bench_run.steps_bound(bench, design.bits, changes.get("first"),
                                              changes.get("last"))
                jobs.append(bench_run.Job(out / slug / f"{bench}_{corner}",
                                          render_bench(bench, design.bits, **changes), netlist,
                                          corner, steps))
                keys.append((label, bench, corner))
        else:
            jobs.append(bench_run.Job(out / slug / "energy_unloaded",
                                      render_bench("energy", design.bits, load_ff=0.001), netlist,
                                      "tt", bench_run.steps_bound("energy", design.bits)))
            keys.append((label, "energy unloaded", "tt"))
        if label in ("chosen", "attempt 2"):
            values = dict(SETTINGS, bits=design.bits, bracket=bracket_mv(design.bits))
            for seed in range(1, OFFSET_SAMPLES + 1):
                deck = ENV.get_template("offset_spread.sp.j2").render(values, seed=seed)
                jobs.append(bench_run.Job(out / slug / f"offset_{seed}", deck, netlist,
                                          OFFSET_CORNER, 2 + SETTINGS["max_steps"]))
                keys.append((label, "offset", seed))
    outcomes = bench_run.run_many(jobs, workers)

    found: dict = {}
    for key, outcome in zip(keys, outcomes):
        label, what, where = key
        if what == "offset":
            sample = outcome.figures["untrimmed_mv"] if outcome.figures else None
            found.setdefault((label, "offset"), []).append(sample)
        else:
            found[(label, what, where)] = outcome.figures
    return found


def offset_spread(samples: list) -> str:
    if not samples or any(s is None for s in samples):
        return "failed"
    return f"{statistics.stdev(samples):.1f}"


def cell(results: dict, bench: str, corner: str, figure: str, digits: int = 2) -> str:
    entry = results.get((bench, corner))
    if entry is None or entry["figures"] is None or figure not in entry["figures"]:
        return "failed"
    return f"{entry['figures'][figure]:.{digits}f}"


def per_cycle(results: dict, corner: str) -> str:
    entry = results[("trim_sweep", corner)]
    if not entry["cycles"]:
        return "failed"
    return f"{entry['seconds'] / entry['cycles']:.2f}"


def sizes_table(design) -> list[str]:
    lines = ["| device | kind | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
    for part, (kind, fet) in {"input pair (a side)": ("n", design.pair),
                              **{k.replace("_", " "): v for k, v in design.core().items()}}.items():
        lines.append(f"| {part} | {kind}fet | {fet.w} | {fet.l} | {fet.fingers} |")
    lines.append(f"| trim unit, X node | nfet | {design.unit_w_x} | {design.unit_l} | 2^k a bit |")
    lines.append(f"| trim unit, O node | nfet | {design.unit_w_o} | {design.unit_l} | 2^k a bit |")
    return lines


def ratios(hand_figures: dict, simulated: dict) -> tuple[float, float]:
    """Least and greatest of hand over simulated, over the corners that gave a figure."""
    out = [hand_figures[c] / s for c, s in simulated.items() if s]
    return (min(out), max(out)) if out else (float("nan"), float("nan"))


def attempt_figure(found: dict, label: str, bench: str, corner: str, figure: str,
                   digits: int) -> str:
    figures = found.get((label, bench, corner))
    if not figures or figure not in figures:
        return "failed"
    return f"{figures[figure]:.{digits}f}"


def report(results: dict, found: dict, run_name: str, commit: str, dirty: bool) -> str:
    design = CELLS[CELL]
    figures = hand.figures(design)
    summary = hand.summary(design)
    corners = list(hand.CORNERS)
    state = "uncommitted changes on " + commit if dirty else "a clean tree"
    chosen_offset = offset_spread(found.get(("chosen", "offset")))
    least_offset = offset_spread(found.get(("attempt 2", "offset")))

    lines = [
        "# Sizing of the trimmed comparator",
        "",
        "Generated by `python3 -m inirow_cells.sizing.study` (`make sizing`) from the hand "
        "equations in `inirow_cells/sizing/comparator.py` and the four schematic benches at the "
        f"five gate corners. Edits are lost on the next run. This is {run_name}, made from "
        f"{state}.",
        "",
        "## The design",
        "",
        "These are the signed-off sizes. This study chose the first ones on the schematic: a "
        "least nfet unit of 0.42 x 0.15 um, latch devices of 1.0 x 0.3 um, a one-finger tail "
        "and a light output stage. The extracted cell added about 25 fF of wiring to each of "
        "XP, XN, OP and ON, which halved the trim step and delayed the decision, so the unit "
        "length, the tail, the latch and the output stage were revised on the extracted cell "
        "(`doc/layout.md`). The columns below are the schematic's at the revised sizes, and "
        "its steps run above the extracted cell's. B is 6, X:O is 1:1 (every bit has as many "
        "units on its O node as on its X node), and each control-line inverter has one nfet "
        "and one pfet finger for every four units of its bit. With the least latch devices "
        f"the untrimmed offset spread of {OFFSET_SAMPLES} seeded samples at tt is "
        f"{least_offset} mV, against {chosen_offset} mV with these.",
        "",
        *sizes_table(design),
        "",
        "## Hand equations beside the schematic",
        "",
        "Hand figures come from square-law devices with the kit's oxide, overlap, junction and "
        "matching constants. Simulated figures come from the benches that signoff runs, at "
        "every corner. The LSB is the step from code 0 to 1, and the last step is from code "
        "62 to 63.",
        "",
        "| corner | LSB hand (mV) | LSB sim (mV) | last step hand (mV) | last step sim (mV) "
        "| range hand (mV) | range sim (mV) | step_max (mV) | step_min (mV) "
        "| delay hand (ns) | delay sim (ns) | energy sim (fJ) | s a cycle |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        f = figures[c]
        lines.append(
            f"| {c} | {f['lsb_mv']:.2f} | {cell(results, 'trim_sweep', c, 'lsb_mv')} "
            f"| {f['step_top_mv']:.2f} | {cell(results, 'trim_sweep', c, 'last_step_mv')} "
            f"| {f['range_mv']:.1f} | {cell(results, 'trim_ends', c, 'range_mv', 1)} "
            f"| {cell(results, 'trim_sweep', c, 'step_max_mv')} "
            f"| {cell(results, 'trim_sweep', c, 'step_min_mv')} "
            f"| {f['decision_ns']:.2f} | {cell(results, 'delay', c, 'decision_ns')} "
            f"| {cell(results, 'energy', c, 'per_decision_fj', 0)} | {per_cycle(results, c)} |")

    lines += [
        "",
        "Further hand figures, per corner:",
        "",
        "| corner | pair Vov (mV) | C_X (fF) | C_O (fF) | tau (ps) | kT/C noise (mV rms) "
        "| offset sigma (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        f = figures[c]
        lines.append(f"| {c} | {f['vov_mv']:.0f} | {f['c_x_ff']:.1f} | {f['c_o_ff']:.1f} "
                     f"| {f['tau_ps']:.0f} | {f['noise_mv']:.2f} | {f['offset_mv']:.1f} |")

    sims = {c: results[("trim_sweep", c)]["figures"] for c in corners}
    lsb_ratio = ratios({c: figures[c]["lsb_mv"] for c in corners},
                       {c: (s or {}).get("lsb_mv") for c, s in sims.items()})
    delay_ratio = ratios({c: figures[c]["decision_ns"] for c in corners},
                         {c: (results[("delay", c)]["figures"] or {}).get("decision_ns")
                          for c in corners})
    energies = [f["per_decision_fj"] for key, f in found.items()
                if key[1] == "energy" and f and "per_decision_fj" in f]
    energy_sim = (results[("energy", "tt")]["figures"] or {}).get("per_decision_fj")
    met = any(e <= 400 for e in energies + ([energy_sim] if energy_sim else []))
    lsb_sim = {c: s["lsb_mv"] for c, s in sims.items() if s and "lsb_mv" in s}
    strongest = max(lsb_sim, key=lsb_sim.get) if lsb_sim else None
    offset = summary["offset_mv"]
    lines += [
        "",
        "## Doubled LSB, drift and offset",
        "",
    ]
    if strongest:
        inside = hand.LSB_WINDOW[0] * 1e3 <= lsb_sim[strongest] <= hand.LSB_WINDOW[1] * 1e3
        lines.append(
            f"The strongest corner on the schematic is {strongest}, where the simulated LSB is "
            f"{lsb_sim[strongest]:.3f} mV, {'inside' if inside else 'outside'} the 0.72 to "
            "1.1 mV window of finding L3. The window is held on the extracted cell "
            "(`tests/test_sizing.py`), where the lsb_trim_cap_doubled fault will be caught. "
            "The 0.6 mV stretch row cannot be met together with that catch, and stays unmet.")
    else:
        lines.append("No corner gave an LSB, so the doubled-LSB margin is not known.")
    lines += [
        "",
        f"The hand trim step moves by {summary['sensitivity_swing']:.0%} at most over the supply "
        "and temperature box at tt. With drift ~ |trim shift| x max|dS/S|, the drift row "
        f"(2 mV on all of 20 samples, with 90 % probability) bounds the untrimmed sigma to "
        f"{summary['drift_bound_mv']:.1f} mV. The hand offset sigma is {offset['total']:.1f} mV "
        f"(pair {offset['pair']:.1f}, latch nfets {offset['latch_n']:.1f}, latch pfets "
        f"{offset['latch_p']:.1f}), which predicts a drift of "
        f"{summary['predicted_drift_mv']:.1f} mV on the worst of 20 samples. The latch terms "
        "assume the preamplifying gain of the hand model, which is low (see below).",
        "",
        "## Where the hand equations miss",
        "",
        f"The hand LSB is {lsb_ratio[0]:.1f} to {lsb_ratio[1]:.1f} times the simulated one "
        f"over the corners, and the hand decision time is {delay_ratio[0]:.2f} to "
        f"{delay_ratio[1]:.2f} of the simulated one. We have not found the cause. "
        "A likely one is the one-phase model dV = (Vov/2) dC/C itself. It lets a load step "
        "delay one X node once, while the input keeps steering current through the latch's "
        "regeneration. The hand figures are shown, not used, and the sizes were chosen on the "
        "simulated columns. `tests/test_sizing.py::test_hand_lsb_within_a_factor_of_two` "
        "stands as an expected failure until the model is mended.",
        "",
        "## Energy",
        "",
        f"{'No' if not met else 'A'} size tried meets the 400 fJ energy row on the "
        "schematic. The 20 fF output loads of the delay bench are kept in the energy bench. "
        "Without them the design reads "
        f"{attempt_figure(found, 'chosen', 'energy unloaded', 'tt', 'per_decision_fj', 0)} fJ. "
        "The attempts of the first study, each a change of the present design:",
        "",
        "| attempt | change | energy at tt (fJ) | LSB at tt (mV) | LSB at fs_hot (mV) |",
        "|---|---|---|---|---|",
        *[f"| {k + 1} | {change} "
          f"| {attempt_figure(found, f'attempt {k + 1}', 'energy', 'tt', 'per_decision_fj', 0)} "
          f"| {attempt_figure(found, f'attempt {k + 1}', 'trim_sweep', 'tt', 'lsb_mv', 2)} "
          f"| {attempt_figure(found, f'attempt {k + 1}', 'trim_sweep', 'fs_hot', 'lsb_mv', 2)} |"
          for k, (change, _, _) in enumerate(ATTEMPTS)],
        "",
        "The energy row is judged on the extracted cell (`doc/layout.md`).",
        "",
        "## Failures and fallbacks",
        "",
    ]
    failed = [f"{bench} at {corner}: {entry['error']}"
              for (bench, corner), entry in results.items() if entry["error"]]
    lines += [f"- {line}" for line in failed] or ["No run failed."]
    fallbacks = {c: results[("trim_sweep", c)]["fallbacks"] for c in corners}
    lines += ["", "Seeded brackets that fell back to the full bracket in trim_sweep: "
              + ", ".join(f"{c} {n}" for c, n in fallbacks.items()) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.study")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--report", default="doc/sizing.md")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    commit, dirty = git_state()
    results = simulate(Path(args.out), args.workers)
    found = explore(Path(args.out) / "explore", args.workers)
    run_name = f"run {commit}"
    Path(args.report).write_text(report(results, found, run_name, commit, dirty))
    print(f"sizing: wrote {args.report}")
    failed = [key for key, entry in results.items() if entry["error"]]
    for bench, corner in failed:
        print(f"sizing: {bench} at {corner} failed: {results[(bench, corner)]['error']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
