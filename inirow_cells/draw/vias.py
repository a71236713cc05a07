"""Contact cuts and vias: licon columns and rows, mcon and via1 stacks."""
from __future__ import annotations

import math

from .. import DesignError
from ..tech import GRID, rule, snap
from .canvas import Box, Canvas


def cut_positions(lo: float, hi: float, size: float, space: float) -> list[float]:
    """Centres of as many cuts of `size` at `space` as fit in [lo, hi], centred."""
    room = hi - lo
    if room < size - 1e-9:
        raise DesignError(f"no room for a {size} um cut in {room:.3f} um")
    pitch = snap(size + space)
    n = int(math.floor((room - GRID - size) / pitch + 1e-9)) + 1 if room >= size + GRID else 1
    span = (n - 1) * pitch + size
    first = math.ceil(round((lo + (room - span) / 2 + size / 2) / GRID, 6)) * GRID
    if first + (n - 1) * pitch + size / 2 > hi + 1e-9:
        first -= GRID
    return [snap(first + i * pitch) for i in range(n)]


def licon_at(cv: Canvas, x: float, y: float) -> Box:
    h = rule("licon.1") / 2
    return cv.box("licon", Box(x - h, y - h, x + h, y + h))


def mcon_at(cv: Canvas, x: float, y: float) -> Box:
    h = rule("ct.1") / 2
    return cv.box("mcon", Box(x - h, y - h, x + h, y + h))


def via1_at(cv: Canvas, x: float, y: float) -> Box:
    """A via1 with its met1 and met2 landing pads (enclosures via.4a/via.5a, m2.4/m2.5)."""
    h = rule("via.1a") / 2
    cv.box("via", Box(x - h, y - h, x + h, y + h))
    e1 = h + rule("via.5a")
    e2 = h + rule("m2.5")
    cv.box("met1", Box(x - e1, y - e1, x + e1, y + e1))
    return cv.box("met2", Box(x - e2, y - e2, x + e2, y + e2))


def licon_column(cv: Canvas, x: float, y1: float, y2: float) -> list[float]:
    """licons centred on x between y1 and y2 (the enclosing shape's edges already taken off)."""
    ys = cut_positions(y1, y2, rule("licon.1"), rule("licon.2"))
    for y in ys:
        licon_at(cv, x, y)
    return ys


def licon_row(cv: Canvas, y: float, x1: float, x2: float) -> list[float]:
    xs = cut_positions(x1, x2, rule("licon.1"), rule("licon.2"))
    for x in xs:
        licon_at(cv, x, y)
    return xs


def mcon_row(cv: Canvas, y: float, x1: float, x2: float) -> list[float]:
    xs = cut_positions(x1, x2, rule("ct.1"), rule("ct.2"))
    for x in xs:
        mcon_at(cv, x, y)
    return xs


def mcon_column(cv: Canvas, x: float, y1: float, y2: float) -> list[float]:
    ys = cut_positions(y1, y2, rule("ct.1"), rule("ct.2"))
    for y in ys:
        mcon_at(cv, x, y)
    return ys
