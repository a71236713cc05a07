"""Sizing study: the comparator's schematic at the five gate corners beside the hand equations."""
from __future__ import annotations

import argparse
import dataclasses
import pickle
import re
import statistics
import sys
from pathlib import Path

from ..benches import run as bench_run
from ..benches.render import BENCHES, ENV, render_bench
from ..conditions import SETTINGS, bracket_mv, spec_row
from ..blocks.comparator import TrimmedComparator
from ..netlist.render import render_cell
from ..studies.pair_mismatch import git_state
from ..sizes import COMPARATOR, Fet
from . import comparator as hand
from . import options
from .options import O_ONLY_REDESIGN

STEPS = re.compile(r"^bisection steps (\d+)", re.MULTILINE)
FALLBACKS = re.compile(r"^fallbacks to the full bracket (\d+)", re.MULTILINE)

# Designs simulated for the energy redesign, in the order they were tried: what changed
LEAN = {"latch_n": Fet(0.7, 0.15, 2), "latch_p": Fet(0.5, 0.15, 2),
              "nor_n": Fet(0.42, 0.15, 1), "nor_p": Fet(0.84, 0.15, 1)}
ATTEMPTS = [
    ("every unit on the O nodes, pair 8 x 2.0/0.3, tail 3 x 1.5/0.15, latch 2 + 2 fingers, "
     "light buffers and NOR", O_ONLY_REDESIGN),
    ("attempt 1 with pair 4 x 2.0/0.3, tail 2 x 1.0/0.15, unit L 0.15, latch n 2 x 0.7, "
     "latch p 2 x 0.5, NOR 0.42/0.84",
     dataclasses.replace(O_ONLY_REDESIGN, pair=Fet(2.0, 0.3, 4), tail=Fet(1.0, 0.15, 2), unit_l=0.15,
                         **LEAN)),
    ("attempt 1 with pair 8 x 1.5/0.3, tail 2 x 1.5/0.15, unit L 0.18, latch n 2 x 0.7, "
     "latch p 2 x 0.5, NOR 0.42/0.84",
     dataclasses.replace(O_ONLY_REDESIGN, pair=Fet(1.5, 0.3, 8), tail=Fet(1.5, 0.15, 2), unit_l=0.18,
                         **LEAN)),
]

# Wiring of the signed-off layout: extracted less schematic energy at code 63, from the energy
# anatomy (doc/reports/energy_anatomy.md)
ANATOMY_RUN = "bececa9"
WIRING_FJ = 1092.8 - 717.5
BENCHES_OF_ATTEMPT = ("trim_ends", "trim_sweep", "delay", "energy")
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


def design_jobs(design, out: Path, full: bool) -> tuple[list, list]:
    """Jobs of one design: trim_ends, trim_sweep, delay and energy at every corner, and when
    full the phases at code 0 and delay and energy without diffusion too."""
    netlist = render_cell(design)
    jobs, keys = [], []
    for bench in BENCHES if full else BENCHES_OF_ATTEMPT:
        deck = render_bench(bench, design.bits)
        for corner in hand.CORNERS:
            jobs.append(bench_run.Job(out / bench / corner, deck, netlist, corner,
                                      bench_run.steps_bound(bench, design.bits)))
            keys.append((bench, corner))
    if not full:
        return jobs, keys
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
    return jobs, keys


def entry(outcome) -> dict:
    """Figures, error, wall seconds, clock cycles and bracket fallbacks of one run."""
    path = outcome.folder / "ngspice.out"
    text = path.read_text(errors="replace") if path.is_file() else ""
    steps = STEPS.search(text)
    fallbacks = FALLBACKS.search(text)
    return {"figures": outcome.figures, "error": str(outcome.error) if outcome.error else None,
            "seconds": outcome.seconds, "cycles": int(steps.group(1)) if steps else None,
            "fallbacks": int(fallbacks.group(1)) if fallbacks else None}


def designs() -> dict:
    """The signed-off design and every attempt by label, each drawn as a block."""
    out = {"signed-off": TrimmedComparator.of(COMPARATOR)}
    out.update({f"attempt {k + 1}": TrimmedComparator.of(sizes)
                for k, (_, sizes) in enumerate(ATTEMPTS)})
    return out


def chosen_label() -> str:
    for k, (_, sizes) in enumerate(ATTEMPTS):
        if sizes == O_ONLY_REDESIGN:
            return f"attempt {k + 1}"
    raise ValueError("the redesign is none of the attempts")


def simulate(out: Path, workers: int) -> dict:
    """Runs of every design by label, the chosen attempt in full."""
    chosen = chosen_label()
    jobs, keys = [], []
    for label, design in designs().items():
        more, where = design_jobs(design, out / label.replace(" ", "_"), label == chosen)
        jobs += more
        keys += [(label, *key) for key in where]
    outcomes = bench_run.run_many(jobs, workers)
    results: dict = {label: {} for label in designs()}
    for (label, bench, corner), outcome in zip(keys, outcomes):
        results[label][(bench, corner)] = entry(outcome)
    return results


def explore(out: Path, workers: int) -> dict:
    """The chosen design without output loads, and its untrimmed offset spread."""
    design = TrimmedComparator.of(O_ONLY_REDESIGN)
    netlist = render_cell(design)
    jobs = [bench_run.Job(out / "energy_unloaded",
                          render_bench("energy", design.bits, load_ff=0.001), netlist,
                          "tt", bench_run.steps_bound("energy", design.bits))]
    values = dict(SETTINGS, bits=design.bits, bracket=bracket_mv(design.bits))
    for seed in range(1, OFFSET_SAMPLES + 1):
        deck = ENV.get_template("offset_spread.sp.j2").render(values, seed=seed)
        jobs.append(bench_run.Job(out / f"offset_{seed}", deck, netlist, OFFSET_CORNER,
                                  2 + SETTINGS["max_steps"]))
    outcomes = bench_run.run_many(jobs, workers)
    return {"energy unloaded": outcomes[0].figures,
            "offset": [o.figures["untrimmed_mv"] if o.figures else None for o in outcomes[1:]]}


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


def hand_sections(results: dict, figures: dict, compared: dict, corners: list[str]) -> list[str]:
    """The hand model, and its figures beside the redesign's schematic."""
    lines = [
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
            ratio_text = f"{ratio:.2f}" if ratio else "no simulated figure"
            lines.append(f"- {label} at {c}: ratio {ratio_text}. Missing: {why}.")
    else:
        lines.append("Every compared hand figure lies within the aim at every corner.")

    return lines + [""]


def trim_sections(results: dict, figures: dict, summary: dict, corners: list[str],
                  chosen_offset: str) -> list[str]:
    """Doubled LSB, drift, offset and noise of the redesign."""
    lines: list[str] = []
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
            "1.1 mV window of finding L3. The wiring of a layout lowers the LSB, so the window "
            "is judged on an extracted cell (`tests/test_sizing.py` on the signed-off one), and "
            "the redesign's unit is to be set again on its own. The 0.6 mV stretch row cannot "
            "be met together with that catch, and stays unmet.")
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
        f"the reset kT/C of the four nodes is {figures[loudest]['ktc_mv']:.2f} mV. The "
        "schematic's trim step moves about twice as far as the hand step "
        "(`doc/design_review.rst`, E3), which halves the bound on sigma. Twelve "
        f"seeded mismatch samples of the schematic at tt spread by {chosen_offset} mV (one "
        "standard deviation) at code 0.",
        "",
    ]
    return lines


def drawn_area(design) -> float:
    """Gate and diffusion area of every finger (um2), a measure of a layout's size."""
    return sum(d.w * d.l + d.ad + d.as_ for d in design.devices())


def wiring_room(design) -> float:
    """Wiring energy (fJ) of the signed-off layout scaled to a design: wire length goes with
    the side of the cell, so by the square root of the drawn area."""
    scale = drawn_area(design) / drawn_area(TrimmedComparator.of(COMPARATOR))
    return WIRING_FJ * scale ** 0.5


def figure_of(results: dict, bench: str, figure: str, pick, corners: list[str]):
    """(value, corner) of the worst simulated figure, or (None, None) if any corner failed."""
    found = {c: simulated(results, bench, c, figure) for c in corners}
    if any(v is None for v in found.values()):
        return None, None
    corner = pick(found, key=found.get)
    return found[corner], corner


def shown(value, digits: int, corner: str | None = None) -> str:
    if value is None:
        return "failed"
    return f"{value:.{digits}f}" + (f" ({corner})" if corner else "")


def attempt_row(k: int, text: str, mine: dict | None, results: dict) -> str:
    """What changed, the hand prediction and the schematic's figures of one attempt."""
    corners = list(hand.CORNERS)
    mine = mine or {}
    lsb, strongest = figure_of(results, "trim_sweep", "lsb_mv", max, corners)
    step_max, _ = figure_of(results, "trim_sweep", "step_max_mv", max, corners)
    step_min, _ = figure_of(results, "trim_sweep", "step_min_mv", min, corners)
    least, weakest = figure_of(results, "trim_ends", "range_mv", min, corners)
    return (f"| {k} | {text} | {shown(mine.get('energy_fj'), 0)} "
            f"| {shown(simulated(results, 'energy', 'tt', 'per_decision_fj'), 0)} "
            f"| {shown(mine.get('lsb_strongest_mv'), 2)} | {shown(lsb, 2, strongest)} "
            f"| {shown(step_max, 2)} | {shown(step_min, 2)} | {shown(mine.get('range_mv'), 1)} "
            f"| {shown(least, 1, weakest)} | {shown(mine.get('delay_ns'), 2)} "
            f"| {shown(simulated(results, 'delay', 'ss_hot', 'decision_ns'), 2)} "
            f"| {shown(mine.get('sigma_mv'), 1)} | {shown(mine.get('drift_mv'), 1)} |")


def hand_figures() -> dict:
    """Hand figures of the options and of every design the study simulates."""
    return {"options": options.table(),
            "hand": {label: options.option(design) for label, design in designs().items()}}


def report(runs: dict, found: dict, run_name: str, commit: str, dirty: bool) -> str:
    label = chosen_label()
    results = runs[label]
    design = TrimmedComparator.of(O_ONLY_REDESIGN)
    signed_off = TrimmedComparator.of(COMPARATOR)
    figures = hand.figures(design)
    summary = hand.summary(design)
    corners = list(hand.CORNERS)
    compared = comparison(results, figures)
    state = "uncommitted changes on " + commit if dirty else "a clean tree"
    chosen_offset = offset_spread(found.get("offset"))
    unloaded = (found.get("energy unloaded") or {}).get("per_decision_fj")
    energies = {lab: simulated(r, "energy", "tt", "per_decision_fj") for lab, r in runs.items()
                if lab != "signed-off"}
    best = min((v, lab) for lab, v in energies.items() if v is not None) \
        if any(v is not None for v in energies.values()) else (None, None)
    room = wiring_room(design)
    energy_limit = spec_row("energy")["max"]
    stretch = spec_row("energy_stretch")["max"]

    lines = [
        "# The O-only redesign for energy",
        "",
        "Generated by `python3 -m inirow_cells.sizing.study` (`make sizing-o-only`) from the hand "
        "equations in `inirow_cells/sizing/`, the comparator's benches and a phase-by-phase "
        f"deck on the schematic at the five gate corners. This is {run_name}, made from "
        f"{state}. Edits are lost on the next run.",
        "",
        "## The redesign",
        "",
        "The signed-off design spends 1,093 fJ a decision on its extracted cell at tt against "
        f"the {energy_limit:.0f} fJ row. We redesign it for energy on the schematic here. The "
        "redesign is a candidate. The cell that CI lays out and signs off keeps the signed-off "
        "sizes until the redesign is laid out and holds every met row on its extracted cell.",
        "",
        "In the redesign every trim unit sits on an O node, and the X nodes carry none. Both X "
        "nodes fall to ground in every decision, but only the winning O node does, so a "
        "femtofarad on O costs about half of one on X. A unit on O moves the threshold less, "
        "by dVo against dVx in the LSB equation, but the X nodes then keep only their own 8 fF. "
        "A shorter pair on a smaller tail lowers Id/gm, and the latch, buffers and NOR gates "
        "are cut to what the delay row needs. B stays 6, and each control-line inverter still "
        "has one finger for every four units of its bit. The O swing at the decision follows "
        "the latch pfets' threshold, which falls with temperature, so the LSB of the redesign "
        "rises with supply and temperature more than the gate corners show "
        "(`doc/design_review.rst`, E1).",
        "",
        "| device | kind | W (um) | L (um) | fingers | signed-off W | L | fingers |",
        "|---|---|---|---|---|---|---|---|",
        *sizes_rows(design, signed_off),
        "",
        "## Options by equation",
        "",
        "Each row is one move from the signed-off design, or several together, by the hand "
        "model alone. Energy is at tt and the top code without wiring, the LSB is the step from "
        "code 0 to 1 at the corners where it is largest and least, the range is the least of "
        "the five corners, sigma is the untrimmed offset by Pelgrom from the kit's "
        "coefficients, noise is the largest of the five corners, and drift is the predicted "
        "move of the worst of 20 samples.",
        "",
        *(options.markdown(found["options"]) if found.get("options")
          else ["The options were not computed."]),
        "",
        "The pair nearer weak inversion cuts sigma and Id/gm, but its wide drains load the X "
        "nodes and its channel charge is refilled from the supply in every decision, so the "
        "energy rises. The smallest unit cuts the LSB more than the energy, because the off "
        "units' overlap, which does not shrink with L, is most of each node. Moving every unit "
        "to the O nodes is the one move that cuts the energy by almost a third alone. "
        "Together with less fixed capacitance and the shorter pair it is the redesign, which "
        "we picked before simulating it because it keeps the LSB inside its window at every "
        "corner, the range above 25 mV and 4 sigma, and the predicted drift well under 2 mV.",
        "",
        "## Attempts",
        "",
        "Each attempt is one design simulated on the schematic at the five corners. Hand "
        "figures are the equations' prediction, simulated ones the benches that signoff runs. "
        "The LSB is the largest step from code 0 to 1 and names its corner, the range the "
        "least and names its corner. Energy is at tt at the worst code, delay at ss_hot.",
        "",
        "| attempt | change | energy hand (fJ) | energy sim | LSB hand | LSB sim (mV) "
        "| step max sim | step min sim | range hand | range sim (mV) | delay hand (ns) "
        "| delay sim | sigma hand (mV) | drift hand (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        attempt_row(0, "the signed-off design", found.get("hand", {}).get("signed-off"),
                    runs.get("signed-off", {})),
        *[attempt_row(k + 1, text, found.get("hand", {}).get(f"attempt {k + 1}"),
                      runs.get(f"attempt {k + 1}", {}))
          for k, (text, _) in enumerate(ATTEMPTS)],
        "",
        "Attempt 1 is the redesign. Attempt 2 cuts the pair's area and the unit's length to "
        "find how low the energy goes. Its offset sigma rises with the smaller pair, and the "
        "predicted drift passes the 2 mV row. Attempt 3 keeps eight pair fingers at a smaller "
        "width, and its predicted drift sits at the row's limit. We keep attempt 1, which "
        "holds every held row at the five corners with the least untrimmed sigma, as the "
        "candidate. The review of the redesign found two faults that reach all three attempts "
        "(`doc/design_review.rst`). The LSB peaks off the gate corners, at high supply and "
        "temperature (E1), and the trim step moves about twice as far over the drift box as "
        "the hand model says, which puts the drift row at risk (E3).",
        "",
        "## The redesign at the five corners",
        "",
        "| corner | LSB (mV) | step max (mV) | step min (mV) | range (mV) | delay (ns) "
        "| energy (fJ) |",
        "|---|---|---|---|---|---|---|",
        *[f"| {c} | {cell(results, 'trim_sweep', c, 'lsb_mv', 3)} "
          f"| {cell(results, 'trim_sweep', c, 'step_max_mv', 3)} "
          f"| {cell(results, 'trim_sweep', c, 'step_min_mv', 3)} "
          f"| {cell(results, 'trim_ends', c, 'range_mv', 1)} "
          f"| {cell(results, 'delay', c, 'decision_ns', 2)} "
          f"| {cell(results, 'energy', c, 'per_decision_fj', 0)} |" for c in corners],
        "",
        f"The energy row ({energy_limit:.0f} fJ) and its {stretch:.0f} fJ stretch row are "
        "stated at tt. The delay row is stated at ss_hot, and the step, monotonic and range "
        f"rows at every corner. Without the 20 fF output loads the redesign reads "
        f"{shown(unloaded, 0)} fJ on the schematic at tt.",
        "",
        "## Room for the wiring",
        "",
        f"On the signed-off cell the wiring adds {WIRING_FJ:.0f} fJ at the top code (energy "
        f"anatomy, run {ANATOMY_RUN}). The redesign has {drawn_area(design):.0f} um2 of gate "
        f"and diffusion against {drawn_area(signed_off):.0f} um2. Wire length goes with the "
        "side of the cell, so in a layout of the same style its wiring would add about "
        f"{room:.0f} fJ, and the schematic would have to stay under "
        f"{energy_limit - room:.0f} fJ. No attempt comes near that. The least, attempt "
        f"{best[1].split()[-1] if best[1] else '-'}, reads {shown(best[0], 0)} fJ. The 20 fF "
        "loads, the clock inverter and the output stage alone take nearly a third of the "
        "redesign's energy by hand, and they do not shrink with the trim arrays.",
        "",
        f"So 400 fJ on the extracted cell is out of reach with wiring like today's. It needs a "
        f"layout whose wiring adds at most {energy_limit - (best[0] or 0):.0f} fJ to the best "
        "attempt, a few times less than the signed-off layout's, or a further lever on the X "
        "nodes, such as a charge-limited tail. The energy row stays open with these figures.",
        "",
        *hand_sections(results, figures, compared, corners),
        *trim_sections(results, figures, summary, corners, chosen_offset),
        "## Diffusion on the schematic",
        "",
        "The same benches on the redesign's schematic with the diffusion values taken out show "
        "what the drawn junctions add:",
        "",
        "| corner | delay without (ns) | with | change | energy without (fJ) | with | change |",
        "|---|---|---|---|---|---|---|",
        *[f"| {c} | {change(results, 'delay', 'decision_ns', c)} "
          f"| {change(results, 'energy', 'per_decision_fj', c)} |" for c in corners],
        "",
        "## Failures and fallbacks",
        "",
    ]
    failed = [f"{lab}, {bench} at {corner}: {entry['error']}"
              for lab, found_runs in runs.items()
              for (bench, corner), entry in found_runs.items() if entry["error"]]
    lines += [f"- {line}" for line in failed] or ["No run failed."]
    fallbacks = {c: (results.get(("trim_sweep", c)) or {}).get("fallbacks") for c in corners}
    lines += ["", "Seeded brackets of the redesign that fell back to the full bracket in "
              "trim_sweep: " + ", ".join(f"{c} {n}" for c, n in fallbacks.items()) + "."]
    return "\n".join(lines) + "\n"


def sizes_rows(design, other) -> list[str]:
    def parts(d):
        return {"input pair (a side)": ("n", d.pair),
                **{k.replace("_", " "): v for k, v in d.core().items()},
                "trim unit, X node": ("n", Fet(d.unit_w_x, d.unit_l, 0)),
                "trim unit, O node": ("n", Fet(d.unit_w_o, d.unit_l, 0))}

    def fingers(fet):
        return fet.fingers if fet.fingers else "2^k a bit"

    lines = []
    theirs = parts(other)
    for part, (kind, fet) in parts(design).items():
        old = theirs[part][1]
        if part.startswith("trim unit") and not fet.w:
            lines.append(f"| {part} | {kind}fet | none | | | {old.w} | {old.l} | {fingers(old)} |")
            continue
        lines.append(f"| {part} | {kind}fet | {fet.w} | {fet.l} | {fingers(fet)} "
                     f"| {old.w} | {old.l} | {fingers(old)} |")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.sizing.study")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--report", default="doc/reports/o_only_redesign.md")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="write the report from the runs the last study saved")
    args = parser.parse_args(argv)

    # The runs are kept with the tree they were made from, which names the report's run
    saved = Path(args.out) / "runs.pickle"
    if args.reuse:
        runs, found, commit, dirty = pickle.loads(saved.read_bytes())
    else:
        commit, dirty = git_state()
        runs = simulate(Path(args.out), args.workers)
        found = explore(Path(args.out) / "explore", args.workers)
        saved.write_bytes(pickle.dumps((runs, found, commit, dirty)))
    found = {**found, **hand_figures()}
    Path(args.report).write_text(report(runs, found, f"run {commit}", commit, dirty))
    print(f"sizing: wrote {args.report}")
    failed = [(label, key) for label, results in runs.items()
              for key, entry in results.items() if entry["error"]]
    for label, (bench, corner) in failed:
        print(f"sizing: {label}, {bench} at {corner} failed: "
              f"{runs[label][(bench, corner)]['error']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
