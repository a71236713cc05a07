"""Energy options of the comparator by hand equation, each move alone and together."""
from __future__ import annotations

import dataclasses
import sys

from ..sizes import COMPARATOR, Fet
from . import comparator as hand

# The O-only redesign for energy: every unit on the O nodes, a shorter pair at a lower Id/gm,
# the latch, buffers and NOR gates at the sizes the delay row needs
O_ONLY_REDESIGN = dataclasses.replace(
    COMPARATOR,
    tail=Fet(1.5, 0.15, 3), pair=Fet(2.0, 0.3, 8),
    latch_n=Fet(1.0, 0.15, 2), latch_p=Fet(1.0, 0.15, 2),
    unit_w_x=0.0,
    buffer_n=Fet(0.42, 0.15, 1), buffer_p=Fet(0.84, 0.15, 1),
    nor_n=Fet(0.64, 0.15, 1), nor_p=Fet(1.28, 0.15, 1))

# Moves from the signed-off design, the redesign's own taken from its sizes
WEAK_PAIR = {"pair": Fet(2.0, 0.5, 24), "tail": Fet(1.0, 0.15, 1)}
SHORT_PAIR = {"pair": O_ONLY_REDESIGN.pair, "tail": O_ONLY_REDESIGN.tail}
SMALL_UNIT = {"unit_l": 0.15}
O_ONLY = {"unit_w_x": 0.0}
O_HEAVY = {"unit_w_o": 0.84}
LIGHT = {part: getattr(O_ONLY_REDESIGN, part)
         for part in ("latch_n", "latch_p", "buffer_n", "buffer_p", "nor_n", "nor_p")}

# (label, the sizes a move starts from, the move)
MOVES = [
    ("signed-off design", COMPARATOR, {}),
    ("pair nearer weak inversion: 24 x 2.0/0.5, tail 1 x 1.0/0.15", COMPARATOR, WEAK_PAIR),
    ("shorter pair: 8 x 2.0/0.3, tail 3 x 1.5/0.15", COMPARATOR, SHORT_PAIR),
    ("smallest unit: L 0.15", COMPARATOR, SMALL_UNIT),
    ("X:O 1:2, O units 0.84 wide", COMPARATOR, O_HEAVY),
    ("X:O 0:1, every unit on the O nodes", COMPARATOR, O_ONLY),
    ("less fixed capacitance: latch 2 + 2 fingers, light buffers and NOR", COMPARATOR, LIGHT),
    ("weak pair, smallest unit, less fixed", COMPARATOR, {**WEAK_PAIR, **SMALL_UNIT, **LIGHT}),
    ("weak pair, X:O 0:1, less fixed", COMPARATOR, {**WEAK_PAIR, **O_ONLY, **LIGHT}),
    ("X:O 0:1, less fixed", COMPARATOR, {**O_ONLY, **LIGHT}),
    ("shorter pair, X:O 0:1, less fixed, unit L 0.20 (the redesign)", O_ONLY_REDESIGN, {}),
    ("shorter pair, X:O 0:1, less fixed, smallest unit", O_ONLY_REDESIGN, SMALL_UNIT),
]


def designs() -> list[tuple[str, object]]:
    return [(label, dataclasses.replace(base, **change)) for label, base, change in MOVES]


def option(d) -> dict:
    """Hand figures of one option: energy at tt, LSB at its strongest and weakest corner,
    least range, delay at ss_hot, untrimmed sigma, worst noise and predicted drift."""
    per_corner = hand.figures(d)
    total = hand.summary(d)
    lsb = {name: f["lsb_mv"] for name, f in per_corner.items()}
    return {
        "energy_fj": per_corner["tt"]["energy_fj"],
        "lsb_strongest_mv": max(lsb.values()), "strongest": max(lsb, key=lsb.get),
        "lsb_weakest_mv": min(lsb.values()), "weakest": min(lsb, key=lsb.get),
        "range_mv": min(f["range_mv"] for f in per_corner.values()),
        "delay_ns": per_corner["ss_hot"]["decision_ns"],
        "sigma_mv": total["offset_mv"]["total"],
        "noise_mv": max(f["noise_mv"] for f in per_corner.values()),
        "drift_mv": total["predicted_drift_mv"],
        "id_over_gm_mv": per_corner["tt"]["id_over_gm_mv"],
    }


def table() -> list[tuple[str, dict]]:
    return [(label, option(d)) for label, d in designs()]


def markdown(rows: list[tuple[str, dict]]) -> list[str]:
    lines = ["| option | energy at tt (fJ) | LSB strongest (mV) | LSB weakest (mV) | "
             "range (mV) | delay ss_hot (ns) | sigma (mV) | noise (mV) | drift (mV) | "
             "Id/gm tt (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for label, f in rows:
        lines.append(
            f"| {label} | {f['energy_fj']:.0f} | {f['lsb_strongest_mv']:.2f} ({f['strongest']}) "
            f"| {f['lsb_weakest_mv']:.2f} ({f['weakest']}) | {f['range_mv']:.1f} "
            f"| {f['delay_ns']:.2f} | {f['sigma_mv']:.2f} | {f['noise_mv']:.2f} "
            f"| {f['drift_mv']:.2f} | {f['id_over_gm_mv']:.0f} |")
    return lines


def main() -> int:
    print("\n".join(markdown(table())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
