"""Port labels on metal in the top cell: a pin rectangle and a text on the metal's label layer."""
from __future__ import annotations

from .canvas import Box, Canvas


def pin(cv: Canvas, net: str, metal: str, shape: Box) -> None:
    """Label `net` on `metal` ("met1" or "met2") over an already drawn shape of that metal."""
    cv.box(f"{metal}_pin", shape)
    cv.text(f"{metal}_label", net, shape.cx, shape.cy)
