"""Sizing study: the comparator's schematic at the five gate corners beside the hand equations."""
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

# Phases deck: time step (ps), and its one transient counted as clock cycles for the time-out
PHASE_STEP = 5
PHASE_CYCLES = 20

# Hand over simulated, the band we aim for
AGREE = (0.7, 1.3)


DIFFUSION = re.compile(r" (ad|as|pd|ps)=\S+")


def without_diffusion(netlist: str) -> str:
    """The schematic as it was written before it carried each finger's drawn diffusion."""
    return DIFFUSION.sub("", netlist)


def phases_deck(design, corner: str) -> str:
    """The phase-by-phase deck at one corner, its phase ends at the hand model's voltages."""
    c = bench_run.CORNERS[corner]
    swings = hand.swings(hand.read_kit(), design, hand.Corner(c.process, c.vdd, c.temp))
    devices = design.devices()
    return ENV.get_template("phases.sp.j2").render(
        SETTINGS, bits=design.bits, step=PHASE_STEP,
        tail=[d.name.lower() for d in devices if d.name.startswith("TAIL_")],
        latch=[d.name.lower() for d in devices if d.name.startswith("LATCH_N_LEFT_")],
        pair=next(d.name.lower() for d in devices if d.name.startswith("PAIR_") and d.g == "INP"),
        x_top=round(c.vdd - 0.1, 4), x_on=round(swings["x_on"], 4),
        o_top=round(c.vdd - 0.05, 4), o_decision=round(swings["o_decision"], 4))


def simulate(out: Path, workers: int) -> dict:
    """Every bench at every corner, the phases at code 0, and delay and energy on the schematic
    without diffusion: figures, wall seconds and clock cycles of each run."""
    design = CELLS[CELL]
    netlist = render_cell(design)
    jobs, keys = [], []
    for bench in BENCHES:
        deck = render_bench(bench, design.bits)
        for corner in hand.CORNERS:
            jobs.append(bench_run.Job(out / bench / corner, deck, netlist, corner,
                                      bench_run.steps_bound(bench, design.bits)))
            keys.append((bench, corner))
    for corner in hand.CORNERS:
        jobs.append(bench_run.Job(out / "phases" / corner, phases_deck(design, corner), netlist,
                                  corner, PHASE_CYCLES))
        keys.append(("phases", corner))
        for bench in ("delay", "energy"):
            jobs.append(bench_run.Job(out / f"{bench}_bare" / corner,
                                      render_bench(bench, design.bits),
                                      without_diffusion(netlist), corner,
                                      bench_run.steps_bound(bench, design.bits)))
            keys.append((f"{bench}_bare", corner))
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


def attempt_figure(found: dict, label: str, bench: str, corner: str, figure: str,
                   digits: int) -> str:
    figures = found.get((label, bench, corner))
    if not figures or figure not in figures:
        return "failed"
    return f"{figures[figure]:.{digits}f}"


# Hand figure, simulated figure (bench, name), and what to print
COMPARED = {
    "LSB (mV)": ("lsb_mv", "trim_sweep", "lsb_mv", 3),
    "range (mV)": ("range_mv", "trim_ends", "range_mv", 1),
    "delay (ns)": ("decision_ns", "delay", "decision_ns", 2),
    "energy (fJ)": ("energy_fj", "energy", "per_decision_fj", 0),
    "C_X (fF)": ("c_x_window_ff", "phases", "c_x_ff", 1),
    "C_O (fF)": ("c_o_window_ff", "phases", "c_o_ff", 1),
    "X swing at decision (mV)": ("dvx_mv", "phases", "dvx_mv", 0),
    "pair Id/gm (mV)": ("id_over_gm_mv", "phases", "id_over_gm_mv", 1),
    "X slewing (ps)": ("x_slew_ps", "phases", "x_slew_ps", 0),
    "O common mode (ps)": ("o_common_ps", "phases", "o_common_ps", 0),
    "regeneration (ps)": ("regeneration_ps", "phases", "regeneration_ps", 0),
    "output stage (ps)": ("output_ps", "phases", "output_ps", 0),
}

# The term each figure lacks when it misses, as far as we know it
MISSING = {
    "regeneration (ps)": "the latch's own gain while O falls in common mode, which the model "
                         "leaves out of the difference that regeneration starts from; it grows "
                         "where the pfets are fast",
    "X slewing (ps)": "the lift of X at the clock edge, which the reset switch's overlap "
                      "accounts for only in part",
    "output stage (ps)": "the buffer, which starts to switch while O is still regenerating",
    "delay (ns)": "the regeneration phase's start, as for regeneration",
}

# Rows of the specification and how the simulation picks the corner where each is worst
WORST = {
    "LSB (mV)": ("trim_sweep", "step_max_mv", max),
    "range (mV)": ("trim_ends", "range_mv", min),
    "delay (ns)": ("delay", "decision_ns", max),
    "energy (fJ)": ("energy", "per_decision_fj", max),
}


def simulated(results: dict, bench: str, corner: str, figure: str) -> float | None:
    entry = results.get((bench, corner))
    if entry is None or not entry["figures"] or figure not in entry["figures"]:
        return None
    return entry["figures"][figure]


def comparison(results: dict, figures: dict) -> dict:
    """(hand, simulated, ratio) of every compared figure at every corner; None where the
    simulation gave nothing."""
    out = {}
    for label, (mine, bench, name, _) in COMPARED.items():
        for corner in figures:
            sim = simulated(results, bench, corner, name)
            value = figures[corner][mine]
            out[(label, corner)] = (value, sim, value / sim if sim else None)
    return out


def worst_corner(results: dict, label: str, corners: list[str]) -> str | None:
    """The corner where a row's simulated figure is worst, or None without figures."""
    bench, name, pick = WORST[label]
    found = {c: simulated(results, bench, c, name) for c in corners}
    found = {c: v for c, v in found.items() if v is not None}
    return pick(found, key=found.get) if found else None


def furthest_corner(compared: dict, label: str, corners: list[str]) -> str | None:
    ratios = {c: compared[(label, c)][2] for c in corners if compared[(label, c)][2]}
    return max(ratios, key=lambda c: abs(ratios[c] - 1)) if ratios else None


def agrees(ratio: float | None) -> bool:
    return ratio is not None and AGREE[0] <= ratio <= AGREE[1]


def pair_text(compared: dict, label: str, corner: str) -> str:
    value, sim, ratio = compared[(label, corner)]
    digits = COMPARED[label][3]
    if sim is None:
        return f"{value:.{digits}f} | failed | - "
    return f"{value:.{digits}f} | {sim:.{digits}f} | {ratio:.2f} "


def change(results: dict, bench: str, figure: str, corner: str) -> str:
    bare = simulated(results, f"{bench}_bare", corner, figure)
    now = simulated(results, bench, corner, figure)
    if bare is None or now is None:
        return "failed | failed | -"
    return f"{bare:.2f} | {now:.2f} | {100 * (now / bare - 1):+.0f} %"


def report(results: dict, found: dict, run_name: str, commit: str, dirty: bool) -> str:
    design = CELLS[CELL]
    figures = hand.figures(design)
    summary = hand.summary(design)
    corners = list(hand.CORNERS)
    compared = comparison(results, figures)
    state = "uncommitted changes on " + commit if dirty else "a clean tree"
    chosen_offset = offset_spread(found.get(("chosen", "offset")))
    least_offset = offset_spread(found.get(("attempt 2", "offset")))

    lines = [
        "# Sizing of the trimmed comparator",
        "",
        "Generated by `python3 -m inirow_cells.sizing.study` (`make sizing`) from the hand "
        "equations in `inirow_cells/sizing/comparator.py`, the comparator's benches and a "
        f"phase-by-phase deck on the schematic at the five gate corners. This is {run_name}, made "
        f"from {state}. Edits are lost on the next run.",
        "",
        "## The design",
        "",
        "These are the signed-off sizes. This study chose the first ones on the schematic, and "
        "they were revised on the extracted cell (`doc/layout.md`). B is 6, X:O is 1:1 (every "
        "bit has as many units on its O node as on its X node), and each control-line inverter "
        "has one nfet and one pfet finger for every four units of its bit. Every instance of "
        "the schematic carries the diffusion area and perimeter drawn beside its gate, so the "
        "schematic has the drawn junction capacitance, and only the wiring is missing against "
        "the extracted cell. With the least latch devices the untrimmed offset spread of "
        f"{OFFSET_SAMPLES} seeded samples at tt is {least_offset} mV, against {chosen_offset} mV "
        "with these.",
        "",
        *sizes_table(design),
        "",
        "## The hand model",
        "",
        "The device figures come from the kit's models at each corner "
        "(`inirow_cells/sizing/kit_devices.py`): drain current, gm and gds on a grid of bias "
        "points, BSIM4's threshold with body effect, the charge of a trim unit on and off, and "
        "the junction capacitance of drawn diffusion. The equations on top of them are ours.",
        "",
        "- The pair and the tail are solved for the tail node at vd = 0, which gives the pair's "
        "current, gm and threshold with body effect.",
        "- X falls until the latch nfets conduct (X_on), then O and X fall together until the "
        "latch pfets conduct (O at its decision value). The side current divides between O and "
        "X as their capacitances, which sets X at the decision.",
        "- A node's capacitance is its drawn junctions, overlaps and gates, and the trim units, "
        "each averaged over the swing the node makes before the decision.",
        "- LSB = (Id/gm) dC (dVx + dVo) / (Cx dVx + Co dVo), with dC the added capacitance of "
        "one unit turned on. The range sums these steps up to the top code, a logarithm.",
        "- The delay is the sum of four phases: X slewing, O falling in common mode, "
        "regeneration from the difference the pair has integrated, with the latch nfets "
        "degenerated by the pair's drain conductance at X, and the SR latch's outputs.",
        "- Energy is C V^2 of each part a decision while the outputs toggle, noise is the reset "
        "kT/C of the four nodes and the pair's channel noise through the gain of the X slew.",
        "",
        "## Hand beside simulation",
        "",
        "Simulated figures come from the benches that signoff runs, at every corner. The LSB is "
        "the step from code 0 to 1, range is the least end threshold, delay and energy are at "
        "the worst code. The hand delay and energy are at the top code.",
        "",
        "| corner | LSB hand | LSB sim | ratio | range hand | range sim | ratio | step_max sim "
        "| step_min sim | s a cycle |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        lines.append(f"| {c} | {pair_text(compared, 'LSB (mV)', c)}| "
                     f"{pair_text(compared, 'range (mV)', c)}"
                     f"| {cell(results, 'trim_sweep', c, 'step_max_mv', 3)} "
                     f"| {cell(results, 'trim_sweep', c, 'step_min_mv', 3)} "
                     f"| {per_cycle(results, c)} |")
    lines += [
        "",
        "| corner | delay hand (ns) | delay sim | ratio | energy hand (fJ) | energy sim | ratio |",
        "|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        lines.append(f"| {c} | {pair_text(compared, 'delay (ns)', c)}| "
                     f"{pair_text(compared, 'energy (fJ)', c)}|")
    lines += [
        "",
        "The phase-by-phase deck runs one decision at code 0 and 1 mV. Its phases end where "
        "the hand model puts them: X at X_on, O at its decision value, the O difference at half "
        "supply, and OUTP at half supply. C_X is one side's share of the tail current's charge "
        "while X falls from 0.1 V below the supply to X_on, and C_O is the latch nfets' charge "
        "while O falls from 0.05 V below the supply to its decision value. The hand "
        "capacitances are averaged over the same swings.",
        "",
        "| corner | C_X hand (fF) | sim | ratio | C_O hand (fF) | sim | ratio "
        "| X swing hand (mV) | sim | ratio | Id/gm hand (mV) | sim | ratio | pair vth (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        lines.append(f"| {c} | {pair_text(compared, 'C_X (fF)', c)}| "
                     f"{pair_text(compared, 'C_O (fF)', c)}| "
                     f"{pair_text(compared, 'X swing at decision (mV)', c)}| "
                     f"{pair_text(compared, 'pair Id/gm (mV)', c)}| "
                     f"{figures[c]['vth_pair_mv']:.0f} |")
    lines += [
        "",
        "| corner | X slewing hand (ps) | sim | ratio | O common mode hand | sim | ratio "
        "| regeneration hand | sim | ratio | output stage hand | sim | ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        lines.append(f"| {c} | {pair_text(compared, 'X slewing (ps)', c)}| "
                     f"{pair_text(compared, 'O common mode (ps)', c)}| "
                     f"{pair_text(compared, 'regeneration (ps)', c)}| "
                     f"{pair_text(compared, 'output stage (ps)', c)}|")

    lines += [
        "",
        "## Where each row is worst",
        "",
        f"We aim for hand figures within {AGREE[0]:.1f} to {AGREE[1]:.1f} times the simulated "
        "ones. The rows' worst corners are taken from the simulation. Node capacitance is no "
        "row, so its second corner is the one where hand and simulation differ most.",
        "",
        "| figure | ratio at tt | worst corner | ratio there | within the aim |",
        "|---|---|---|---|---|",
    ]
    for label in ("LSB (mV)", "range (mV)", "delay (ns)", "energy (fJ)", "C_X (fF)", "C_O (fF)"):
        other = worst_corner(results, label, corners) if label in WORST \
            else furthest_corner(compared, label, corners)
        at_tt = compared[(label, "tt")][2]
        there = compared[(label, other)][2] if other else None
        both = agrees(at_tt) and agrees(there)
        lines.append(f"| {label} | {at_tt:.2f} | {other} | {there:.2f} | "
                     f"{'yes' if both else 'no'} |" if at_tt and there else
                     f"| {label} | failed | {other} | failed | no |")
    misses = [(label, c, compared[(label, c)][2]) for label in COMPARED for c in corners
              if not agrees(compared[(label, c)][2])]
    lines += ["", "## Where the hand equations miss", ""]
    if misses:
        lines.append("These hand figures lie outside the aim:")
        lines.append("")
        for label, c, ratio in misses:
            why = MISSING.get(label, "no missing term is named yet")
            shown = f"{ratio:.2f}" if ratio else "no simulated figure"
            lines.append(f"- {label} at {c}: ratio {shown}. Missing: {why}.")
    else:
        lines.append("Every compared hand figure lies within the aim at every corner.")

    offset = summary["offset_mv"]
    lsb_sim = {c: simulated(results, "trim_sweep", c, "lsb_mv") for c in corners}
    lsb_sim = {c: v for c, v in lsb_sim.items() if v is not None}
    strongest = max(lsb_sim, key=lsb_sim.get) if lsb_sim else None
    lines += ["", "## Doubled LSB, drift, offset and noise", ""]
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
    noise = {c: figures[c]["noise_mv"] for c in corners}
    loudest = max(noise, key=noise.get)
    lines += [
        "",
        f"The hand trim step moves by {summary['sensitivity_swing']:.0%} at most over the supply "
        "and temperature box at tt. With drift ~ |trim shift| x max|dS/S|, the drift row "
        f"(2 mV on all of 20 samples, with 90 % probability) bounds the untrimmed sigma to "
        f"{summary['drift_bound_mv']:.1f} mV. The hand offset sigma is {offset['total']:.1f} mV "
        f"(pair {offset['pair']:.1f}, latch nfets {offset['latch_n']:.1f}, latch pfets "
        f"{offset['latch_p']:.2f}), which predicts a drift of "
        f"{summary['predicted_drift_mv']:.1f} mV on the worst of 20 samples. The hand "
        f"input-referred noise is largest at {loudest}, {noise[loudest]:.2f} mV rms, of which "
        f"the reset kT/C of the four nodes is {figures[loudest]['ktc_mv']:.2f} mV.",
        "",
        "## Diffusion on the schematic",
        "",
        "The schematic used to carry W and L only. The same benches on it with the diffusion "
        "values taken out show what the drawn junctions add:",
        "",
        "| corner | delay without (ns) | with | change | energy without (fJ) | with | change |",
        "|---|---|---|---|---|---|---|",
        *[f"| {c} | {change(results, 'delay', 'decision_ns', c)} "
          f"| {change(results, 'energy', 'per_decision_fj', c)} |" for c in corners],
        "",
        "## Energy",
        "",
        "The energy row is judged on the extracted cell (`doc/layout.md`), and "
        "`doc/reports/energy_anatomy.md` splits it by part. The 20 fF output loads of the delay "
        "bench are kept in the energy bench. Without them the design reads "
        f"{attempt_figure(found, 'chosen', 'energy unloaded', 'tt', 'per_decision_fj', 0)} fJ "
        "on the schematic. The attempts of the first study, each a change of the present "
        "design:",
        "",
        "| attempt | change | energy at tt (fJ) | LSB at tt (mV) | LSB at fs_hot (mV) |",
        "|---|---|---|---|---|",
        *[f"| {k + 1} | {text} "
          f"| {attempt_figure(found, f'attempt {k + 1}', 'energy', 'tt', 'per_decision_fj', 0)} "
          f"| {attempt_figure(found, f'attempt {k + 1}', 'trim_sweep', 'tt', 'lsb_mv', 2)} "
          f"| {attempt_figure(found, f'attempt {k + 1}', 'trim_sweep', 'fs_hot', 'lsb_mv', 2)} |"
          for k, (text, _, _) in enumerate(ATTEMPTS)],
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
