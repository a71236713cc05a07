"""Trim thresholds of comparator designs over the grid of processes, supplies and temperatures."""
from __future__ import annotations

from pathlib import Path

import jinja2

from ..benches import run as bench_run
from ..conditions import SETTINGS, Corner, bracket_mv, spec_row
from ..netlist.render import environment

ENV = environment(Path(__file__).parent / "templates")
ENV.loader = jinja2.FileSystemLoader([str(Path(__file__).parent / "templates"),
                                      str(Path(__file__).parents[1] / "benches" / "templates")])

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 125)

# The error control that the sizing runs use on the schematic. Its light nodes need a
# relative tolerance ten times below the benches' before thresholds converge.
SIZING = {"relative_tolerance": 1e-4}

# Codes whose thresholds give the LSB, every carry 2^k - 1 to 2^k and the top code
CARRIES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)

# Threshold resolution of the time-step comparison (mV)
STEP_RESOLUTION = 0.002


# A candidate goes forward with every point 5 % inside the step and range rows
STEP_LIMIT = round(0.95 * spec_row("trim_step")["max"], 3)
RANGE_LIMIT = round(spec_row("trim_range")["min"] / 0.95, 1)


class GridError(ValueError):
    pass


def point_name(process: str, vdd: float, temp: float) -> str:
    return f"{process}_{vdd:g}V_{temp:g}C"


def point(process: str, vdd: float, temp: float) -> Corner:
    return Corner(point_name(process, vdd, temp), process, vdd, temp)


def grid() -> list[Corner]:
    """The 45 points: five processes, three supplies, three temperatures."""
    return [point(p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPERATURES]


def fifth(settings: dict) -> dict:
    """The same error control with its largest step and its relative tolerance both a fifth."""
    values = dict(SETTINGS, **settings)
    return dict(settings, t_step=values["t_step"] / 5,
                relative_tolerance=values["relative_tolerance"] / 5)


def figure_name(code: int) -> str:
    return f"th_{'m' if code < 0 else 'p'}{abs(code)}_mv"


def codes_deck(bits: int, codes, step_guess: float = 0.9, first_guess: float | None = None,
               **changes) -> str:
    """Thresholds at the codes in the order given, each after the first searched from the last
    threshold and the last step a code (step_guess, mV, before the second). The first is
    searched from first_guess (mV), or on the full bracket without one."""
    codes = list(codes)
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise GridError(f"codes {codes} are not two or more different codes")
    top = 2 ** bits - 1
    if any(abs(c) > top for c in codes):
        raise GridError(f"codes {codes} reach past the top code {top}")
    values = dict(SETTINGS, bits=bits, top=top, bracket=bracket_mv(bits))
    values.update(changes)
    names = [figure_name(c) for c in codes]
    return ENV.get_template("codes.sp.j2").render(codes=codes, names=names,
                                                  step_guess=step_guess,
                                                  first_guess=first_guess, **values)


def steps_bound(count: int, cost: float = 1.0) -> int:
    """Most clock cycles of a codes run, times the cost of a cycle against the benches' own,
    which sets the run's time-out."""
    full = 2 + SETTINGS["max_steps"]
    cycles = full + (count - 1) * (1 + SETTINGS["search_tries"] + SETTINGS["max_steps"] + 4 + full)
    return round(cycles * cost)


# A cycle at a fifth of the step and the tolerance costs up to four times the benches' own
FIFTH_COST = 4


def thresholds(figures: dict[str, float], codes) -> dict[int, float]:
    """Threshold (mV) by code from a codes run's figures. A missing code fails."""
    out = {}
    for code in codes:
        name = figure_name(code)
        if name not in figures:
            raise GridError(f"threshold at code {code} is missing")
        out[code] = figures[name]
    return out


def sweep_figures(th: dict[int, float], top: int = 63) -> dict:
    """LSB, every carry, the largest and least step and the range from the thresholds (mV) of
    positive codes. The range is the top code's threshold, because the schematic is symmetric
    and the bottom code's threshold is its negative."""
    for code in (0, 1, top):
        if code not in th:
            raise GridError(f"threshold at code {code} is missing")
    carries = {}
    k = 1
    while 2 ** k <= top:
        low, high = 2 ** k - 1, 2 ** k
        if low in th and high in th:
            carries[high] = th[high] - th[low]
        k += 1
    adjacent = {c + 1: th[c + 1] - th[c] for c in th if c + 1 in th}
    if not adjacent:
        raise GridError("no two adjacent codes")
    largest = max(adjacent, key=lambda c: abs(adjacent[c]))
    least = min(adjacent, key=lambda c: adjacent[c])
    return {"lsb": th[1] - th[0], "carries": carries,
            "largest": adjacent[largest], "largest_at": largest,
            "least": adjacent[least], "least_at": least, "range": th[top]}


def reused(job: bench_run.Job) -> bench_run.Outcome | None:
    """The outcome of a finished run of the same deck and netlist in the job's folder."""
    folder = Path(job.folder)
    try:
        same = ((folder / "dut.spice").read_text() == job.netlist
                and (folder / "deck.sp").read_text().endswith(job.deck.split("\n", 1)[1]))
        if not same:
            return None
        out, err = bench_run.streams(folder)
        figures = bench_run.parse(out, err, bench_run.echoed_figures(job.deck))
        if (folder / "seconds").is_file():
            seconds = float((folder / "seconds").read_text())
        else:
            seconds = (folder / bench_run.OUTPUT).stat().st_mtime - (folder / "deck.sp").stat().st_mtime
        return bench_run.Outcome(folder, figures, None, seconds)
    except (OSError, ValueError, bench_run.BenchError):
        return None


def run_kept(jobs: list[bench_run.Job], workers: int) -> list[bench_run.Outcome]:
    """run_many, reusing every run folder that already holds this job's finished run, and
    keeping each new run's seconds beside it."""
    jobs = [bench_run.Job(*job) for job in jobs]
    kept = [reused(job) for job in jobs]
    fresh = bench_run.run_many([job for job, old in zip(jobs, kept) if old is None], workers)
    for outcome in fresh:
        if outcome.error is None:
            (Path(outcome.folder) / "seconds").write_text(f"{outcome.seconds:.1f}\n")
    fresh = iter(fresh)
    return [old if old is not None else next(fresh) for old in kept]


def goes_forward(figures: dict[str, dict], points: list[str] | None = None) -> dict:
    """Whether a candidate holds the largest step and the range at every point (default the
    whole grid), with the point of the largest step and of the least range. A point without
    figures, failed or not run, fails the candidate."""
    if not figures:
        raise GridError("no grid points")
    points = [p.name for p in grid()] if points is None else list(points)
    missing = sorted(name for name in set(points) | set(figures) if figures.get(name) is None)
    steps = {name: abs(f["largest"]) for name, f in figures.items() if f is not None}
    ranges = {name: f["range"] for name, f in figures.items() if f is not None}
    worst = max(steps, key=steps.get) if steps else None
    least = min(ranges, key=ranges.get) if ranges else None
    ok = (not missing and steps[worst] <= STEP_LIMIT and ranges[least] >= RANGE_LIMIT
          and all(f["least"] > 0 for f in figures.values()))
    return {"forward": ok, "missing": missing, "largest_at": worst,
            "largest": steps.get(worst), "range_at": least, "range": ranges.get(least)}


def cycles(folder: Path) -> int | None:
    text = (Path(folder) / bench_run.OUTPUT).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("bisection steps "):
            return int(line.split()[2])
    return None
