"""Vertical met2 trunks and horizontal met3 rails, one net each, joined to met1 pins by vias."""
from __future__ import annotations

from .. import DesignError
from ..tech import rule, snap
from .canvas import Box, Canvas

# Trunk and rail sizes, each from its rules
VIA1 = rule("via.1a")
VIA2 = rule("via2.1a")
PAD1_X = snap(VIA1 / 2 + rule("via.5a"))       # met1 pad half width on a horizontal pin
PAD1_Y = snap(VIA1 / 2 + rule("via.4a"))       # met1 pad half height, inside a 0.29 um bus
TRUNK_W = snap(VIA2 + 2 * rule("via2.4"))
TRUNK_PITCH = snap(TRUNK_W + rule("m2.2"))
TRUNK_END = snap(max(VIA2 / 2 + rule("via2.4a"), VIA1 / 2 + rule("m2.5")))
RAIL_H = snap(VIA2 + 2 * rule("m3.4"))
RAIL_PITCH = snap(RAIL_H + rule("m3.2"))
RAIL_LEAST = snap(rule("m3.6") / RAIL_H + 0.01)  # shortest rail that meets the met3 area rule


def overlaps(a: Box, b: Box, gap: float) -> bool:
    return a.x1 < b.x2 + gap - 1e-9 and b.x1 < a.x2 + gap - 1e-9 \
        and a.y1 < b.y2 + gap - 1e-9 and b.y1 < a.y2 + gap - 1e-9


class Router:
    """Every met2 shape is a trunk at one x of one net and every met3 shape a rail at one y,
    so two nets can only touch where their trunks or rails come too close, which finish()
    refuses before anything is written."""

    def __init__(self, cv: Canvas):
        self.cv = cv
        self.points: dict[tuple[str, float], list[float]] = {}
        self.rails: list[tuple[str, Box]] = []
        self.trunks: dict[tuple[str, float], Box] = {}
        self.own: dict[Box, str] = {}     # met1 that drop() drew, by net

    def drop(self, net: str, x: float, pin: Box) -> None:
        """A via1 from a horizontal met1 pin up to net's trunk at x; the pin is lengthened on
        met1 when x lies beyond it, and nothing else on met1 may lie in the way."""
        x = snap(x)
        y = snap(pin.cy)
        if pin.h < 2 * PAD1_Y - 1e-9:
            raise DesignError(f"{self.cv.name}: pin of {net} at y = {y} is too narrow for a via")
        reach = self.lengthened(pin, x, net)
        if reach is None:
            raise DesignError(f"{self.cv.name}: {net} cannot reach x = {x} on met1 at y = {y}")
        if reach != pin:
            self.own[self.cv.box("met1", reach)] = net
        self.cv.box("via", Box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
        self.own[self.cv.box("met1", Box(x - PAD1_X, y - PAD1_Y, x + PAD1_X, y + PAD1_Y))] = net
        self.points.setdefault((net, x), []).append(y)

    def drop_across(self, net: str, y: float, pin: Box) -> None:
        """A via1 at height y on a vertical met1 pin, such as a ring's side."""
        x, y = snap(pin.cx), snap(y)
        if pin.w < 2 * PAD1_Y - 1e-9 or not pin.y1 + PAD1_X - 1e-9 <= y <= pin.y2 - PAD1_X + 1e-9:
            raise DesignError(f"{self.cv.name}: no room for a via of {net} on {pin} at y = {y}")
        self.cv.box("via", Box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
        self.own[self.cv.box("met1", Box(x - PAD1_Y, y - PAD1_X, x + PAD1_Y, y + PAD1_X))] = net
        self.points.setdefault((net, x), []).append(y)

    def lengthened(self, pin: Box, x: float, net: str) -> Box | None:
        """The pin's met1 as far as a via at x needs, or None where met1 that is not net's
        own is in the way."""
        if pin.x1 + PAD1_X - 1e-9 <= x <= pin.x2 - PAD1_X + 1e-9:
            return pin
        reach = Box(min(pin.x1, x - PAD1_X), pin.y1, max(pin.x2, x + PAD1_X), pin.y2)
        for other in self.cv.shapes.get("met1", []):
            if overlaps(other, pin, 0.0) or self.own.get(other) == net:
                continue
            if overlaps(other, reach, rule("m1.2")):
                return None
        return reach

    def reach(self, net: str, x: float, y: float) -> None:
        """Carry net's trunk at x to y, for a port label."""
        self.points.setdefault((net, snap(x)), []).append(snap(y))

    def rail(self, net: str, y: float, xs) -> Box:
        """A met3 rail at y joining net's trunks at xs, with a via2 on each."""
        y = snap(y)
        xs = sorted(snap(x) for x in xs)
        half = RAIL_H / 2
        x1, x2 = xs[0] - half, xs[-1] + half
        if x2 - x1 < RAIL_LEAST:
            grow = snap((RAIL_LEAST - (x2 - x1)) / 2 + 0.005)
            x1, x2 = x1 - grow, x2 + grow
        box = self.cv.box("met3", Box(x1, y - half, x2, y + half))
        self.rails.append((net, box))
        for x in xs:
            self.cv.box("via2", Box(x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2))
            self.points.setdefault((net, x), []).append(y)
        return box

    def span(self, net: str, x: float) -> tuple[float, float] | None:
        ys = self.points.get((net, snap(x)))
        return (min(ys), max(ys)) if ys else None

    def free(self, net: str, x: float, y1: float, y2: float) -> bool:
        """True when a trunk of net at x from y1 to y2 keeps its spacing to every other net."""
        lo, hi = min(y1, y2) - TRUNK_END, max(y1, y2) + TRUNK_END
        for (other, ox), ys in self.points.items():
            if other == net or abs(ox - x) >= TRUNK_PITCH - 1e-9:
                continue
            if lo < max(ys) + TRUNK_END + rule("m2.2") - 1e-9 \
                    and min(ys) - TRUNK_END - rule("m2.2") < hi - 1e-9:
                return False
        return True

    def rail_free(self, net: str, y: float, x1: float, x2: float) -> bool:
        box = Box(x1 - RAIL_H / 2, y - RAIL_H / 2, x2 + RAIL_H / 2, y + RAIL_H / 2)
        return not any(other != net and overlaps(box, obox, rule("m3.2"))
                       for other, obox in self.rails)

    def finish(self) -> dict[tuple[str, float], Box]:
        """Draw the trunks and refuse any two nets whose met2 or met3 come too close."""
        for (net, x), ys in sorted(self.points.items()):
            half = TRUNK_W / 2
            self.trunks[(net, x)] = Box(x - half, min(ys) - TRUNK_END, x + half,
                                        max(ys) + TRUNK_END).snapped()
        items = sorted(self.trunks.items(), key=lambda item: item[1].x1)
        for i, ((net, _), box) in enumerate(items):
            for (other, _), obox in items[i + 1:]:
                if obox.x1 > box.x2 + rule("m2.2"):
                    break
                if other != net and overlaps(box, obox, rule("m2.2")):
                    raise DesignError(f"{self.cv.name}: trunks of {net} and {other} touch "
                                      f"at {box} and {obox}")
        for i, (net, box) in enumerate(self.rails):
            for other, obox in self.rails[i + 1:]:
                if other != net and overlaps(box, obox, rule("m3.2")):
                    raise DesignError(f"{self.cv.name}: rails of {net} and {other} touch "
                                      f"at {box} and {obox}")
        for box in self.trunks.values():
            self.cv.box("met2", box)
        return self.trunks
