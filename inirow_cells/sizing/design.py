"""Sizes of the trimmed comparator."""
from __future__ import annotations

from ..blocks.comparator import Fet, TrimmedComparator


def design() -> TrimmedComparator:
    """Chosen on the schematic (doc/sizing.md), revised on the extracted cell (doc/layout.md)."""
    return TrimmedComparator(
        tail=Fet(1.5, 0.15, 4),
        pair=Fet(2.0, 0.5, 8),
        latch_n=Fet(1.0, 0.15, 4),
        latch_p=Fet(1.0, 0.15, 2),
        reset=Fet(0.42, 0.15, 1),
        unit_l=0.20, unit_w_x=0.42, unit_w_o=0.42,
        driver_n=Fet(0.42, 0.15, 1), driver_p=Fet(0.42, 0.15, 1), driver_units=4,
        buffer_n=Fet(0.84, 0.15, 1), buffer_p=Fet(1.68, 0.15, 1),
        nor_n=Fet(1.0, 0.15, 1), nor_p=Fet(2.0, 0.15, 1))
