"""A net's pins joined by one met3 rail: a met2 trunk from each pin up or down to the rail."""
from __future__ import annotations

from .. import DesignError
from ..tech import snap
from .canvas import Box
from .route import PAD1_X, RAIL_PITCH, TRUNK_PITCH, Router

REACH = 4          # tracks a pin may be lengthened by, each way, to find a free trunk


def tracks(pin: Box, grid: float) -> list[float]:
    """Trunk positions on the track grid that a via on `pin` may take, nearest its centre
    first, then those beyond its ends."""
    inside, outside = [], []
    first = int((pin.x1 - REACH * TRUNK_PITCH - grid) // TRUNK_PITCH)
    last = int((pin.x2 + REACH * TRUNK_PITCH - grid) // TRUNK_PITCH) + 1
    for i in range(first, last + 1):
        x = snap(grid + i * TRUNK_PITCH)
        if pin.x1 + PAD1_X - 1e-9 <= x <= pin.x2 - PAD1_X + 1e-9:
            inside.append(x)
        else:
            outside.append(x)
    inside.sort(key=lambda x: abs(x - pin.cx))
    outside.sort(key=lambda x: min(abs(x - pin.x1), abs(x - pin.x2)))
    return inside + outside


def connect(router: Router, net: str, pins: list[Box], lines: tuple[float, ...] = (),
            near: float | None = None, grid: float = 0.0, tries: int = 24) -> float:
    """Join `pins` (met1, horizontal) and the trunks of net already at `lines` by one rail,
    as near `near` (default: the pins' middle) as a free rail and free trunks allow.
    Returns the rail's y."""
    if len(pins) + len(lines) < 2:
        raise DesignError(f"{router.cv.name}: {net} has nothing to join")
    ys = sorted(p.cy for p in pins) or [router.span(net, lines[0])[0]]
    start = snap(ys[len(ys) // 2] if near is None else near)
    stuck = None
    for i in range(tries):
        y = snap(start + (i + 1) // 2 * RAIL_PITCH * (1 if i % 2 else -1) / 2)
        chosen = []
        for pin in pins:
            if vertical(pin):
                x = snap(pin.cx)
                if not (pin.y1 + PAD1_X <= y <= pin.y2 - PAD1_X and router.free(net, x, y, y)):
                    stuck = pin
                    break
                chosen.append((x, pin))
                continue
            x = next((x for x in tracks(pin, grid) if router.free(net, x, pin.cy, y)
                      and all(abs(x - c) >= TRUNK_PITCH - 1e-9 or c == x for c, _ in chosen)
                      and router.lengthened(pin, x, net) is not None), None)
            if x is None:
                stuck = pin
                break
            chosen.append((x, pin))
        else:
            xs = [x for x, _ in chosen] + list(lines)
            reach_ok = all(router.free(net, x, *extent(router, net, x, y)) for x in lines)
            if reach_ok and router.rail_free(net, y, min(xs), max(xs)):
                for x, pin in chosen:
                    if vertical(pin):
                        router.drop_across(net, y, pin)
                    else:
                        router.drop(net, x, pin)
                if len(set(xs)) > 1:
                    router.rail(net, y, sorted(set(xs)))
                else:
                    router.reach(net, xs[0], y)
                return y
    raise DesignError(f"{router.cv.name}: no free rail and trunks for {net} near y = {start}"
                      f" (last pin without a trunk: {stuck})")


def vertical(pin: Box) -> bool:
    """A pin taller than wide, such as a ring's side, takes its via at the rail's height."""
    return pin.h > pin.w + 1.0


def extent(router: Router, net: str, x: float, y: float) -> tuple[float, float]:
    span = router.span(net, x)
    if span is None:
        return y, y
    return min(span[0], y), max(span[1], y)
