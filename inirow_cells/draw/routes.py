"""Straight metal wires between points, as rectangles of at least the layer's width."""
from __future__ import annotations

from .. import DesignError
from ..tech import rule
from .canvas import Box, Canvas

WIDTH_RULE = {"li": "li.1", "met1": "m1.1", "met2": "m2.1"}


def wire(cv: Canvas, metal: str, x1: float, y1: float, x2: float, y2: float, width: float) -> Box:
    """A horizontal or vertical wire of `width` from (x1, y1) to (x2, y2), ends squared off."""
    if width < rule(WIDTH_RULE[metal]) - 1e-9:
        raise DesignError(f"{metal} wire {width} um is below {WIDTH_RULE[metal]}")
    h = width / 2
    if abs(y1 - y2) < 1e-9:
        return cv.box(metal, Box(min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h))
    if abs(x1 - x2) < 1e-9:
        return cv.box(metal, Box(x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h))
    raise DesignError("a wire is horizontal or vertical")
