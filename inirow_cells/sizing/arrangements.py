"""Trim arrangements of the comparator by hand: fixed X:O ratio, or the low bits on X only."""
from __future__ import annotations

import argparse
import math
import multiprocessing
import sys

from ..sizes import COMPARATOR
from . import comparator as hand
from . import kit_devices
from .grid import grid as grid_points, point_name as name_of

GRID = tuple((p.process, p.vdd, p.temp) for p in grid_points())
ENERGY_POINT = ("tt", 1.8, 27)

# None: every bit on both nodes; j: bits below j on X only, the rest on O only
FIXED = None
LOW_BITS = (1, 2, 3)
ARRANGEMENTS = (FIXED, *LOW_BITS)


class ArrangementError(ValueError):
    pass


def point_name(point: tuple) -> str:
    return name_of(*point)


def label(low_bits: int | None) -> str:
    return "fixed ratio" if low_bits is None else f"low bits on X, j = {low_bits}"


# Inputs

def check_design(d, arrangements) -> None:
    # Unit sizes and bits
    for field in ("unit_w_x", "unit_w_o", "unit_l"):
        value = getattr(d, field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise ArrangementError(f"{field} = {value!r} um is not a length of zero or more")
    if not d.unit_w_o:
        raise ArrangementError("unit_w_o = 0, but the O nodes must carry units")
    if not d.unit_l:
        raise ArrangementError("unit_l = 0 um")
    if isinstance(d.bits, bool) or not isinstance(d.bits, int) or not 2 <= d.bits <= 8:
        raise ArrangementError(f"bits = {d.bits!r} is not a whole number 2 to 8")

    # Arrangements
    if not arrangements:
        raise ArrangementError("no arrangement given")

    # The hand equations read a design's own split where no arrangement is given, so a split
    # design can't stand for the fixed ratio
    split = getattr(d, "low_bits_on_x", 0)
    if split and FIXED in arrangements:
        raise ArrangementError(f"the fixed ratio asked of a design with low_bits_on_x = {split}")
    for low_bits in arrangements:
        if low_bits is FIXED:
            continue
        if isinstance(low_bits, bool) or not isinstance(low_bits, int) \
                or low_bits not in LOW_BITS:
            raise ArrangementError(f"low bits j = {low_bits!r} is not one of "
                                   f"{', '.join(map(str, LOW_BITS))}")
        if low_bits >= d.bits:
            raise ArrangementError(f"low bits j = {low_bits} leaves no O bit of {d.bits}")
        if not d.unit_w_x:
            raise ArrangementError(f"low bits on X (j = {low_bits}) need X units, but "
                                   f"unit_w_x = 0")
    if len(set(arrangements)) != len(arrangements):
        raise ArrangementError(f"an arrangement is given twice in {list(arrangements)}")


def check_grid(grid) -> list[tuple]:
    """The grid as (process, vdd, temp) tuples, each within the kit table's range."""
    if not grid:
        raise ArrangementError("the grid is empty")
    out = []
    for point in grid:
        try:
            process, vdd, temp = point
            kit_devices.check_corner(kit_devices.Corner(process, float(vdd), float(temp)))
        except (TypeError, ValueError) as error:
            raise ArrangementError(f"grid point {point!r} is not (process, vdd, temp): "
                                   f"{error}") from None
        except kit_devices.KitTableError as error:
            raise ArrangementError(f"grid point {point!r}: {error}") from None
        out.append((process, float(vdd), float(temp)))
    names = [point_name(point) for point in out]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ArrangementError(f"grid point {twice[0]} is given twice")
    return out


# Carry and extremes

def bound(low_bits: int) -> float:
    """Greatest r = s_x / s_o at which the carry 2^j - 1 to 2^j still steps up."""
    return 2 ** low_bits / (2 ** low_bits - 1)


def carry_step(s_o: float, r: float, low_bits: int) -> float:
    """Step from code 2^j - 1 to 2^j: 2^j O units turn on and 2^j - 1 X units off."""
    return s_o * (2 ** low_bits - (2 ** low_bits - 1) * r)


def extremes(values: dict) -> dict:
    """Greatest and least of a figure given by point name, and where."""
    if not values:
        raise ArrangementError("no figures to pick from")
    greatest = max(values, key=values.get)
    least = min(values, key=values.get)
    return {"greatest": values[greatest], "greatest_at": greatest,
            "least": values[least], "least_at": least}


# One arrangement at one point

def point_figures(d, point: tuple, low_bits: int | None) -> dict:
    """Figures (mV) of one arrangement at one grid point.

    s_x and s_o are the steps of one X and one O unit at code 0, the nodes loaded by every
    off unit that the arrangement places there. The carry 2^j - 1 to 2^j is taken to first
    order: the charge its units change over the side's charge with bits 0 to j - 1 on, the
    swings and Id/gm held at code 0's. The range sums the law's steps over the codes, which
    telescope to Id/gm ln(Q_top / Q_0), Q the charge a side removes with its units on."""
    kit = hand.read_kit()
    corner = hand.Corner(*point)
    s = hand.swings(kit, d, corner, low_bits)
    id_over_gm = hand.id_over_gm(d, corner, low_bits)

    # Charge of one unit on each node, and of the side at code 0
    unit_x = hand.unit_on(kit, d, corner, "x", low_bits) * s["dvx"]
    unit_o = hand.unit_on(kit, d, corner, "o", low_bits) * s["dvo"]
    removed = (hand.node_capacitance(kit, d, corner, "x", low_bits=low_bits) * s["dvx"]
               + hand.node_capacitance(kit, d, corner, "o", low_bits=low_bits) * s["dvo"])
    if unit_o <= 0:
        raise ArrangementError(f"{point_name(point)}: an O unit adds no charge when on")
    s_x = id_over_gm * unit_x / removed
    s_o = id_over_gm * unit_o / removed
    r = s_x / s_o

    top = 2 ** d.bits - 1
    if low_bits is FIXED:
        lsb, carry = s_x + s_o, None
        largest = lsb
        span = hand.trim_range(kit, d, corner)
    else:
        below = 2 ** low_bits - 1
        loaded = removed + below * unit_x
        carry = carry_step(id_over_gm * unit_o / loaded, r, low_bits)
        lsb = s_x
        largest = max(lsb, carry)
        on_x, on_o = (hand.units_on(d, node, top, low_bits) for node in "xo")
        span = id_over_gm * math.log(1 + (on_x * unit_x + on_o * unit_o) / removed)

    return {"point": point_name(point), "process": point[0], "vdd": point[1], "temp": point[2],
            "id_over_gm_mv": id_over_gm * 1e3, "s_x_mv": s_x * 1e3, "s_o_mv": s_o * 1e3,
            "r": r, "lsb_mv": lsb * 1e3, "carry_mv": None if carry is None else carry * 1e3,
            "largest_step_mv": largest * 1e3, "range_mv": span * 1e3}


def energy_fj(d, low_bits: int | None) -> float:
    """Energy a decision (fJ) at the top code at tt, 1.8 V, 27 C. The loaded side has every
    unit on, 2^j - 1 on X and 2^B - 2^j on O for low bits j; the other side's units are all
    off and load its nodes as node_capacitance counts them."""
    corner = hand.Corner(*ENERGY_POINT)
    parts = hand.energy_parts(hand.read_kit(), d, corner, 2 ** d.bits - 1, low_bits=low_bits)
    return parts["total"] * 1e15


def at_point(task: tuple) -> tuple[dict | None, dict | None]:
    """Figures and energies of every arrangement at one point, for one pool worker."""
    d, point, arrangements, steps, energy = task
    figures = {a: point_figures(d, point, a) for a in arrangements} if steps else None
    energies = {a: energy_fj(d, a) for a in arrangements} if energy else None
    return figures, energies


# Grid

def summarise(points: list[dict], low_bits: int | None, energy: float) -> dict:
    """Figures of one arrangement over the grid, with the points where they are reached."""
    def pick(key: str) -> dict:
        return extremes({p["point"]: p[key] for p in points})

    lsb, largest, span, r = pick("lsb_mv"), pick("largest_step_mv"), pick("range_mv"), pick("r")
    out = {"arrangement": label(low_bits), "low_bits": low_bits,
           "lsb_strongest_mv": lsb["greatest"], "strongest": lsb["greatest_at"],
           "lsb_weakest_mv": lsb["least"], "weakest": lsb["least_at"],
           "largest_step_mv": largest["greatest"], "largest_step_at": largest["greatest_at"],
           "carry_least_mv": None, "carry_least_at": None,
           "range_least_mv": span["least"], "range_least_at": span["least_at"],
           "r_least": r["least"], "r_least_at": r["least_at"],
           "r_greatest": r["greatest"], "r_greatest_at": r["greatest_at"],
           "bound": None, "monotonic": True, "past_bound": [], "energy_fj": energy,
           "points": points}
    if low_bits is not FIXED:
        carry = pick("carry_mv")
        past = [p["point"] for p in points if not p["r"] < bound(low_bits)]
        out.update(carry_least_mv=carry["least"], carry_least_at=carry["least_at"],
                   bound=bound(low_bits), monotonic=not past, past_bound=past)
    return out


def evaluate(d=None, grid=GRID, arrangements=ARRANGEMENTS, workers: int = 2) -> dict:
    """Hand figures of each arrangement of a design over the grid, in mV and fJ, as plain
    dicts; `workers` processes share the grid, each running one ngspice at a time."""
    d = COMPARATOR if d is None else d
    arrangements = tuple(arrangements)
    check_design(d, arrangements)
    grid = check_grid(grid)
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ArrangementError(f"workers = {workers!r} is not a whole number of 1 or more")

    # One task a point, the energy with its point
    energy_name = point_name(ENERGY_POINT)
    tasks = [(d, point, arrangements, True, point_name(point) == energy_name) for point in grid]
    if energy_name not in (point_name(point) for point in grid):
        tasks.append((d, ENERGY_POINT, arrangements, False, True))

    # Fan out
    if workers == 1 or len(tasks) == 1:
        done = [at_point(task) for task in tasks]
    else:
        with multiprocessing.Pool(min(workers, len(tasks))) as pool:
            done = pool.map(at_point, tasks, chunksize=1)

    energies = next(e for _, e in done if e is not None)
    out = {}
    for a in arrangements:
        points = [figures[a] for figures, _ in done if figures is not None]
        out[label(a)] = summarise(points, a, energies[a])
    return {"bits": d.bits, "grid": [point_name(point) for point in grid],
            "energy_at": energy_name, "arrangements": out}


# Tables

DESIGN_COLUMNS = [
    ("LSB strongest (mV)", "lsb_strongest_mv", "strongest", 3),
    ("LSB weakest (mV)", "lsb_weakest_mv", "weakest", 3),
    ("largest step (mV)", "largest_step_mv", "largest_step_at", 3),
    ("least carry (mV)", "carry_least_mv", "carry_least_at", 3),
    ("least range (mV)", "range_least_mv", "range_least_at", 1),
    ("least r", "r_least", "r_least_at", 3),
    ("greatest r", "r_greatest", "r_greatest_at", 3),
    ("energy at tt (fJ)", "energy_fj", None, 0),
]
POINT_COLUMNS = [("s_x (mV)", "s_x_mv", None, 4), ("s_o (mV)", "s_o_mv", None, 4),
                 ("r", "r", None, 3)]


def number(value, digits: int) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def cells(figures: dict, columns: list, simulated: dict | None) -> list[str]:
    """Hand figures, each followed by its simulated one when a simulated dict is given."""
    out = []
    for _, key, where, digits in columns:
        text = number(figures[key], digits)
        if where and figures[where]:
            text += f" ({figures[where]})"
        out.append(text)
        if simulated is not None:
            value = simulated.get(key)
            out.append("not run" if value is None else number(value, digits))
    return out


def header(first: list[str], columns: list, simulated: bool, last: tuple = ()) -> list[str]:
    names = list(first)
    for title, *_ in columns:
        names += [title, "simulated"] if simulated else [title]
    names += last
    return [f"| {' | '.join(names)} |", "|" + "---|" * len(names)]


def markdown(results: dict, simulated: dict | None = None,
             simulated_points: dict | None = None) -> str:
    """Two tables of `results`, evaluate's output by design name: a row a design and
    arrangement, and a row a design, arrangement and point. `simulated` maps (design,
    arrangement label) and `simulated_points` (design, arrangement label, point name) to
    figures by name; either adds a simulated column beside each hand figure."""
    lines = header(["design", "arrangement"], DESIGN_COLUMNS, simulated is not None,
                   ("bound on r", "monotonic"))
    for design, result in results.items():
        for name, figures in result["arrangements"].items():
            row = [design, name]
            row += cells(figures, DESIGN_COLUMNS,
                         None if simulated is None else simulated.get((design, name), {}))
            past = len(figures["past_bound"])
            row += [number(figures["bound"], 3),
                    "yes" if not past else f"no, {past} of {len(figures['points'])} points"]
            lines.append(f"| {' | '.join(row)} |")

    lines += [""] + header(["design", "arrangement", "point"], POINT_COLUMNS,
                           simulated_points is not None)
    for design, result in results.items():
        for name, figures in result["arrangements"].items():
            for point in figures["points"]:
                key = (design, name, point["point"])
                row = [design, name, point["point"]]
                row += cells(point, POINT_COLUMNS, None if simulated_points is None
                             else simulated_points.get(key, {}))
                lines.append(f"| {' | '.join(row)} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    print(markdown({"signed-off": evaluate(COMPARATOR, workers=args.workers)}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
