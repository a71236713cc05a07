"""Running a rendered comparator bench in ngspice outside signoff."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from ..conditions import CORNERS, SETTINGS, Corner
from .render import check_bits

KIT = "sky130A/libs.tech/combined"
OUTPUT, ERRORS = "ngspice.out", "ngspice.err"

FIGURE_LINE = re.compile(r"^(\w+) =(.*)$")
ERROR_LINE = re.compile(r"\berror\b|\babort|\bfatal\b|singular matrix|timestep too small"
                        r"|no convergence|iteration limit", re.IGNORECASE)
ECHOED_FIGURE = re.compile(r"^[ \t]*echo[ \t]+(\w+) = ", re.MULTILINE)
FAILURE_LINE = re.compile(r"no decision|does not hold|bracket edge|decisions toggled|differ by"
                          r"|before a decision|ran out of steps|left a bracket")


class BenchError(Exception):
    """A bench run that gave no usable figures. failures holds the deck's own echoed failure
    lines, empty when ngspice itself failed."""

    def __init__(self, message: str, failures: list[str] | None = None):
        super().__init__(message)
        self.failures = failures or []


class Job(NamedTuple):
    folder: Path
    deck: str
    netlist: str
    corner: Corner | str
    steps: int
    # A deck and netlist without kit devices may leave out the models, which take 5 s to load
    models: bool = True


@dataclass
class Outcome:
    folder: Path
    figures: dict[str, float] | None
    error: BenchError | None
    seconds: float = 0.0

    def value(self) -> dict[str, float]:
        if self.error is not None:
            raise self.error
        return self.figures


# Run folder

def kit_root(pdk_root: str | None = None) -> Path:
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    for name in ("sky130.lib.spice", "spinit"):
        path = Path(pdk_root) / KIT / name
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Path(pdk_root)


def header(corner: Corner, pdk_root: Path, models: bool = True) -> str:
    # What signoff puts in front of a deck: models, cells, supply, temperature
    library = f".lib {pdk_root / KIT / 'sky130.lib.spice'} {corner.process}\n" if models else ""
    return (f"{library}"
            f".include dut.spice\n"
            f".param vdd={corner.vdd:g}\n"
            f".temp {corner.temp:g}\n")


def write_run(folder: Path, deck_text: str, netlist_text: str, corner: Corner | str,
              pdk_root: str | None = None, models: bool = True) -> Path:
    root = kit_root(pdk_root)
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise BenchError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
        corner = CORNERS[corner]
    if not deck_text.startswith("*"):
        raise BenchError(f"{folder}: the deck does not start with a title line")
    title, rest = deck_text.split("\n", 1) if "\n" in deck_text else (deck_text, "")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(root / KIT / "spinit", folder / ".spiceinit")
    (folder / "dut.spice").write_text(netlist_text)
    (folder / "deck.sp").write_text(f"{title}\n{header(corner, root, models)}{rest}")
    return folder


# ngspice

def time_out(steps: int) -> float:
    # Loading the kit's models takes about 5 s, then each clock cycle up to 1.5 s on one core
    # with the error control's low charge floor, and twice that when two runs share a core
    return 10 + 6 * steps


def steps_bound(name: str, bits: int, first: int | None = None, last: int | None = None,
                max_steps: int = SETTINGS["max_steps"], cycles: int = SETTINGS["cycles"]) -> int:
    """Most clock-cycle transients that a bench may run; the count its time-out is made from."""
    top = 2 ** check_bits(bits, BenchError) - 1
    full = 2 + max_steps
    if name == "trim_ends":
        return 2 * full
    if name == "trim_sweep":
        first = -top if first is None else first
        last = top if last is None else last
        if not -top <= first < last <= top:
            raise BenchError(f"codes {first} to {last} are not a sweep within -{top} to {top}")

        # The search from the prediction and its halving, a metastable trial, then the full
        # bracket when the search does not turn or the code is checked against it
        searched = 1 + SETTINGS["search_tries"] + max_steps + 4 + 2 * full
        return full + (last - first) * searched
    if name == "delay":
        return 3 * full + 6
    if name == "energy":
        return 3 * (full + cycles + 1)
    raise BenchError(f"no step bound for bench {name!r}")


def start(folder: Path) -> subprocess.Popen:
    """ngspice on folder/deck.sp, its stdout and stderr each to a file of its own."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    if not (folder / "deck.sp").is_file():
        raise BenchError(f"{folder / 'deck.sp'} is missing")
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # Two files, because one file shared by both streams gets their lines cut into each other
    with open(folder / OUTPUT, "w") as out, open(folder / ERRORS, "w") as err:
        return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, stdout=out, stderr=err)


def streams(folder: Path) -> tuple[str, str]:
    """What ngspice wrote to stdout and to stderr in a run folder."""
    texts = []
    for name in (OUTPUT, ERRORS):
        path = Path(folder) / name
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        texts.append(path.read_text(errors="replace"))
    return texts[0], texts[1]


def finish(process: subprocess.Popen, folder: Path, steps_limit: int) -> dict[str, float]:
    seconds = time_out(steps_limit)
    try:
        process.wait(timeout=seconds)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{folder}: ngspice ran past {seconds:.0f} s") from None

    out, err = streams(folder)
    if process.returncode != 0:
        said = first_error(out, err) or last_line(err) or last_line(out)
        quoted = f": {said!r}" if said else ""
        raise BenchError(f"{folder}: ngspice exit status {process.returncode}{quoted}",
                         failures(out))
    try:
        return parse(out, err, echoed_figures((Path(folder) / "deck.sp").read_text()))
    except BenchError as error:
        raise BenchError(f"{folder}: {error}", error.failures) from None


def run(job: Job) -> Outcome:
    began = time.monotonic()
    try:
        write_run(job.folder, job.deck, job.netlist, job.corner, models=job.models)
        figures = finish(start(job.folder), job.folder, job.steps)
        return Outcome(Path(job.folder), figures, None, time.monotonic() - began)
    except BenchError as error:
        return Outcome(Path(job.folder), None, error, time.monotonic() - began)


def run_many(jobs: list[Job], workers: int = 2) -> list[Outcome]:
    """Outcomes in the order of the jobs, at most workers ngspice runs at a time."""
    jobs = [Job(*job) for job in jobs]
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise BenchError("two jobs share a run folder")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))


# Output

def echoed_figures(deck: str) -> set[str]:
    """Names of the figures that a deck echoes, each as `echo NAME = value`."""
    return set(ECHOED_FIGURE.findall(deck))


def first_error(out: str, err: str = "") -> str | None:
    for line in (out + "\n" + err).splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def last_line(text: str) -> str | None:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else None


def failures(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if FAILURE_LINE.search(line)]


def parse(out: str, err: str = "", expected: set[str] | None = None) -> dict[str, float]:
    """Figures from ngspice's stdout. Error lines are looked for on both streams. With expected,
    every one of those figures must be printed and no other."""
    failed = failures(out)
    error = first_error(out, err)
    if error is not None:
        raise BenchError(f"ngspice printed {error!r}", failed)

    figures = {}
    for line in out.splitlines():
        match = FIGURE_LINE.match(line.rstrip())
        if not match:
            continue
        name, value_text = match.groups()
        try:
            value = float(value_text)
        except ValueError:
            raise BenchError(f"garbled figure line {line.strip()!r}", failed) from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not a finite number: {value_text}", failed)
        if name in figures:
            raise BenchError(f"figure {name} printed twice", failed)
        if expected is not None and name not in expected:
            raise BenchError(f"line {line.strip()!r} is not a figure that the deck echoes",
                             failed)
        figures[name] = value

    if failed and figures:
        raise BenchError(f"figures printed beside the failure {failed[0]!r}", failed)
    if not figures:
        reason = f", {failed[0]!r}" if failed else ""
        raise BenchError(f"no figures printed{reason}", failed)
    missing = sorted(set(expected or ()) - set(figures))
    if missing:
        raise BenchError(f"figure {missing[0]} is missing, last line {last_line(out)!r}", failed)
    return figures
