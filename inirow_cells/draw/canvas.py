"""A klayout.db layout with one top cell, drawn in um on the manufacturing grid."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import DesignError
from ..tech import DBU, layer, on_grid, snap


@dataclass(frozen=True)
class Box:
    """An axis-aligned rectangle in um."""
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1

    def grown(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def snapped(self) -> "Box":
        return Box(snap(self.x1), snap(self.y1), snap(self.x2), snap(self.y2))


def hull(boxes) -> Box:
    boxes = list(boxes)
    if not boxes:
        raise DesignError("nothing drawn to take a bounding box of")
    out = boxes[0]
    for b in boxes[1:]:
        out = out.union(b)
    return out


class Canvas:
    """One layout, one top cell; every shape is kept per layer name for later queries."""

    def __init__(self, top: str):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)
        self.name = top
        self.shapes: dict[str, list[Box]] = {}
        self.labels: list[tuple[str, str, float, float]] = []
        self.regions: dict[str, Box] = {}

    def _layer_index(self, name: str) -> int:
        try:
            ln, dt = layer(name)
        except KeyError as err:
            raise DesignError(str(err)) from None
        return self.layout.layer(ln, dt)

    def box(self, name: str, b: Box) -> Box:
        """Draw a rectangle on a named layer; coordinates are snapped to the grid."""
        b = b.snapped()
        if b.w <= 0 or b.h <= 0:
            raise DesignError(f"{self.name}: empty {name} rectangle {b}")
        idx = self._layer_index(name)
        self.top.shapes(idx).insert(kdb.DBox(b.x1, b.y1, b.x2, b.y2))
        self.shapes.setdefault(name, []).append(b)
        return b

    def text(self, name: str, text: str, x: float, y: float) -> None:
        if not (on_grid(snap(x)) and text):
            raise DesignError(f"{self.name}: bad label {text!r}")
        idx = self._layer_index(name)
        self.top.shapes(idx).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))
        self.labels.append((name, text, snap(x), snap(y)))

    def bbox(self, names=None) -> Box:
        names = names or list(self.shapes)
        return hull(b for n in names for b in self.shapes.get(n, []))

    def write(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
