"""Sizes of the trimmed comparator, in um: numbers only, so that every other module may read them."""
from __future__ import annotations

from dataclasses import dataclass, fields, replace


@dataclass(frozen=True)
class Fet:
    """One device: finger width and length (um), fingers."""
    w: float
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class ComparatorSizes:
    """The input pair has `pair.fingers` fingers a side, a multiple of 4. A trim bit k has 2^k
    units of unit_w_x on its side's X node and 2^k units of unit_w_o on its O node, so X:O is one
    ratio for every bit. With low_bits_on_x = j above 0, bits below j have X units only and the
    others O units only. unit_w_x = 0 puts every unit on the O nodes. driver_units is the
    number of trim units that one finger of each control-line inverter device serves.
    unit_kind_x "p" makes the X units pfets on complement lines."""
    tail: Fet
    pair: Fet
    latch_n: Fet
    latch_p: Fet
    reset: Fet
    unit_l: float
    unit_w_x: float
    unit_w_o: float
    driver_n: Fet
    driver_p: Fet
    driver_units: int
    buffer_n: Fet
    buffer_p: Fet
    nor_n: Fet
    nor_p: Fet
    bits: int = 6
    low_bits_on_x: int = 0
    unit_kind_x: str = "n"

    def values(self) -> dict:
        """Field values by name, each Fet kept whole."""
        return {f.name: getattr(self, f.name) for f in fields(ComparatorSizes)}


# Chosen on the schematic, revised on the extracted cell (doc/layout.md)
COMPARATOR = ComparatorSizes(
    tail=Fet(1.5, 0.15, 4),
    pair=Fet(2.0, 0.5, 8),
    latch_n=Fet(1.0, 0.15, 4),
    latch_p=Fet(1.0, 0.15, 2),
    reset=Fet(0.42, 0.15, 1),
    unit_l=0.20, unit_w_x=0.42, unit_w_o=0.42,
    driver_n=Fet(0.42, 0.15, 1), driver_p=Fet(0.42, 0.15, 1), driver_units=4,
    buffer_n=Fet(0.84, 0.15, 1), buffer_p=Fet(1.68, 0.15, 1),
    nor_n=Fet(1.0, 0.15, 1), nor_p=Fet(2.0, 0.15, 1))


# The O-only redesign for energy, a superseded candidate that the redesign's review cases still
# judge. Every unit sits on the O nodes, the pair is shorter at a lower Id/gm, and the latch,
# buffers and NOR gates are cut to what the delay row needs.
O_ONLY_REDESIGN = replace(
    COMPARATOR,
    tail=Fet(1.5, 0.15, 3), pair=Fet(2.0, 0.3, 8),
    latch_n=Fet(1.0, 0.15, 2), latch_p=Fet(1.0, 0.15, 2),
    unit_w_x=0.0,
    buffer_n=Fet(0.42, 0.15, 1), buffer_p=Fet(0.84, 0.15, 1),
    nor_n=Fet(0.64, 0.15, 1), nor_p=Fet(1.28, 0.15, 1))


# The six-bit four-array candidate, attempt 1 of the six-bit sizing study. It holds no gate
# over the grid and is kept as the candidate that that review's cases judge.
SIX_BIT_FOUR_ARRAYS = replace(
    COMPARATOR,
    tail=Fet(1.5, 0.15, 3), pair=Fet(2.0, 0.3, 8),
    latch_n=Fet(1.0, 0.15, 2), latch_p=Fet(1.0, 0.15, 2),
    unit_l=0.15, unit_w_x=0.42, unit_w_o=0.42,
    buffer_n=Fet(0.42, 0.15, 1), buffer_p=Fet(0.84, 0.15, 1),
    nor_n=Fet(0.64, 0.15, 1), nor_p=Fet(1.28, 0.15, 1))


# The seven-bit design chosen on the schematic over the whole grid, candidate 5 of the sizing
# report: pfet units on X, nfet units on O, the least unit on both
FOUR_ARRAYS = replace(
    SIX_BIT_FOUR_ARRAYS,
    bits=7, unit_kind_x="p",
    tail=Fet(1.5, 0.15, 2), latch_n=Fet(0.7, 0.15, 2), latch_p=Fet(0.5, 0.15, 2),
    nor_n=Fet(0.42, 0.15, 1), nor_p=Fet(0.84, 0.15, 1))
