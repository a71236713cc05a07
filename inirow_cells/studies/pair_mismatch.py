"""cc_pair offset spread over seeded mismatch samples, schematic against extracted."""
from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from ..cells import CELLS
from ..netlist.render import environment
from ..revision import git_state

ENV = environment(Path(__file__).resolve().parents[1] / "benches" / "templates")

SEED = 7
TOLERANCE = 0.25
BIAS = {"vcm": 0.9, "vs": 0.2, "vd": 0.9, "step": 0.001}
NEWTON_STEPS = 5
RESIDUAL_MAX = 1e-4     # relative current difference left at the solved VG2
NETLISTS = ("schematic", "extracted")

SAMPLE_LINE = re.compile(r"sample (\d+) vos_mv = (\S+)")
ERROR_LINE = re.compile(r"error|abort|fatal|singular|too small|no convergence|iteration limit",
                        re.IGNORECASE)


class StudyError(Exception):
    pass


# Deck

def render_deck(netlist: Path, samples: int, seed: int, pdk_root: str) -> str:
    return ENV.get_template("pair_mismatch.sp.j2").render(
        netlist=str(netlist), samples=samples, seed=seed, pdk_root=pdk_root, bias=BIAS,
        newton_steps=NEWTON_STEPS, residual_max=RESIDUAL_MAX)


# Output

def errors_in(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def parse_samples(text: str, samples: int) -> list[float]:
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("sample"):
            continue
        match = SAMPLE_LINE.fullmatch(line)
        if not match:
            raise StudyError(f"garbled sample line: {line!r}")
        index, text_value = int(match.group(1)), match.group(2)
        if index != len(values):
            raise StudyError(f"sample {index} where sample {len(values)} was due")
        try:
            value = float(text_value)
        except ValueError:
            raise StudyError(f"garbled sample line: {line!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"sample {index} is not a finite number: {text_value}")
        values.append(value)
    if len(values) != samples:
        raise StudyError(f"{len(values)} sample lines where {samples} were asked for")
    return values


# Statistics

def spread(values: list[float]) -> tuple[float, float]:
    """(sigma, mean) of the samples."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples, a spread needs two or more")
    return statistics.stdev(values), statistics.fmean(values)


def compare(schematic_sigma: float, extracted_sigma: float,
            tolerance: float = TOLERANCE) -> tuple[float, bool]:
    """(extracted/schematic sigma, agree)."""
    for name, sigma in (("schematic", schematic_sigma), ("extracted", extracted_sigma)):
        if not math.isfinite(sigma) or sigma <= 0:
            raise StudyError(f"{name} sigma is {sigma}, the draw did not vary")
    ratio = extracted_sigma / schematic_sigma
    # Slack of 1e-12 so that a ratio of exactly 1.25 or 0.75 is not lost to rounding
    return ratio, abs(ratio - 1) <= tolerance + 1e-12


# Running ngspice

def time_out(samples: int) -> float:
    return 60 + 10 * samples


def start_run(netlist: Path, folder: Path, samples: int, seed: int,
              pdk_root: str) -> subprocess.Popen:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pair_mismatch.sp"
    deck.write_text(render_deck(netlist.resolve(), samples, seed, pdk_root))

    # Kit init as .spiceinit, read from the working folder
    shutil.copyfile(Path(pdk_root) / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish_run(process: subprocess.Popen, folder: Path, samples: int) -> list[float]:
    try:
        out, err = process.communicate(timeout=time_out(samples))
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise StudyError(f"{folder}: ngspice ran past {time_out(samples):.0f} s") from None

    (folder / "ngspice.out").write_text(out)
    (folder / "ngspice.err").write_text(err)
    if process.returncode != 0:
        raise StudyError(f"{folder}: ngspice exit status {process.returncode}")
    errors = errors_in(out + "\n" + err)
    if errors:
        raise StudyError(f"{folder}: ngspice printed {errors[0]!r}")
    try:
        return parse_samples(out, samples)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None


def run_decks(plan: dict[str, tuple[Path, int]], out: Path, seed: int,
              pdk_root: str) -> dict[str, list[float]]:
    """Samples of each named (netlist, samples) run, all at once, one thread each."""
    processes, values = {}, {}
    try:
        for name, (netlist, samples) in plan.items():
            processes[name] = start_run(netlist, out / name, samples, seed, pdk_root)
        for name, (_, samples) in plan.items():
            values[name] = finish_run(processes[name], out / name, samples)
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
                process.communicate()
    return values


def check_inputs(netlists: dict[str, Path]) -> str:
    """PDK_ROOT, once netlists and ngspice are there."""
    for name, path in netlists.items():
        if not path.is_file():
            raise StudyError(f"{name} netlist {path} is missing")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    for name in ("sky130.lib.spice", "spinit"):
        path = Path(pdk_root) / "sky130A/libs.tech/combined" / name
        if not path.is_file():
            raise StudyError(f"{path} is missing")
    return pdk_root


# Report

def bias_text() -> str:
    return (f"G1 = G2 = {BIAS['vcm']} V, S = {BIAS['vs']} V, D1 = D2 = {BIAS['vd']} V, "
            f"VSS = 0 V, gm2 step {BIAS['step'] * 1000:g} mV")


def report_text(run: dict, paths: dict[str, Path], figures: dict | None,
                failure: str | None) -> str:
    design = CELLS["cc_pair"]
    lines = [
        "Generated by `python3 -m inirow_cells.studies.pair_mismatch`. Edits are lost on the next "
        "run.",
        "",
        "# cc_pair offset spread, schematic against extracted",
        "",
        f"`cc_pair` is the common-centroid {design.kind}fet pair with {design.fingers} fingers of "
        f"{design.w:g} x {design.l:g} um a side and two end dummies.",
        "We draw the kit's mismatch (`tt_mm`, 27 C) into it once a sample and take the",
        "input-referred offset vos as the step on G2 that makes the two drain currents equal,",
        f"solved by {NEWTON_STEPS} Newton steps to a relative current difference under "
        f"{RESIDUAL_MAX:g}.",
        "Review finding M1 asks that the sigma of vos on the extracted netlist is",
        f"within {TOLERANCE:.0%} of the schematic's.",
        "",
        "## Run",
        "",
        "| item | value |",
        "|---|---|",
        f"| date | {run['date']} |",
        f"| commit | {run['head']}, tree {'dirty' if run['dirty'] else 'clean'} |",
        f"| samples | {run['samples']} a netlist |",
        f"| seed | {run['seed']} |",
        f"| bias | {bias_text()} |",
        f"| time | {run['seconds']:.0f} s |",
        "",
        "## Result",
        "",
    ]
    if figures is None:
        lines += [f"The study failed and gave no figures. {failure}", ""]
        return "\n".join(lines)

    lines += ["| netlist | file | sigma of vos (mV) | mean of vos (mV) |", "|---|---|---|---|"]
    for name in NETLISTS:
        lines.append(f"| {name} | `{paths[name]}` | {figures[name + '_sigma_mv']:.3f} | "
                     f"{figures[name + '_mean_mv']:.3f} |")
    verdict = "the two agree" if figures["agree"] else "the two disagree"
    lines += ["",
              f"The extracted sigma is {figures['ratio']:.3f} times the schematic's, so {verdict}.",
              ""]
    return "\n".join(lines)


def figure_lines(run: dict, figures: dict) -> list[str]:
    names = ["schematic_sigma_mv", "schematic_mean_mv", "extracted_sigma_mv", "extracted_mean_mv",
             "ratio"]
    lines = [f"samples = {run['samples']}", f"seed = {run['seed']}"]
    lines += [f"{name} = {figures[name]:.4f}" for name in names]
    lines.append(f"seconds = {run['seconds']:.1f}")
    return lines


# Study

def study(paths: dict[str, Path], out: Path, samples: int, seed: int) -> dict:
    pdk_root = check_inputs(paths)
    values = run_decks({name: (paths[name], samples) for name in NETLISTS}, out, seed, pdk_root)

    figures = {}
    for name in NETLISTS:
        figures[name + "_sigma_mv"], figures[name + "_mean_mv"] = spread(values[name])
    figures["ratio"], figures["agree"] = compare(figures["schematic_sigma_mv"],
                                                 figures["extracted_sigma_mv"])
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.studies.pair_mismatch")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--extracted", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--report", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")

    paths = {"schematic": args.schematic, "extracted": args.extracted}
    head, dirty = git_state()
    run = {"date": datetime.date.today().isoformat(), "head": head, "dirty": dirty,
           "samples": args.samples, "seed": args.seed}
    start = time.monotonic()
    figures, failure = None, None
    try:
        figures = study(paths, args.out, args.samples, args.seed)
    except StudyError as error:
        failure = str(error)
    run["seconds"] = time.monotonic() - start

    # Report, also for a failed run, so that no earlier result stands in for this one
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report_text(run, paths, figures, failure))

    if figures is None:
        print(f"pair mismatch failed: {failure}")
        return 1
    for line in figure_lines(run, figures):
        print(line)
    if not figures["agree"]:
        print(f"pair mismatch: the two disagree by more than {TOLERANCE:.0%}")
        return 1
    print("pair mismatch: the two agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
