"""Closed tap rings: a p+ ring in the substrate (kind "p") or an n+ ring in an n-well (kind "n").

`ring_around` draws a ring around a guarded box and is what every cell uses for its body tie.
`GuardRing` is the ring's own sign-off cell: a p+ ring around one nfet and an n+ ring in n-well
around one pfet, each device's body on its ring's net (an LVS cell needs a device, review G1).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import DesignError
from ..draw.canvas import Box, Canvas
from ..draw.labels import pin
from ..draw.mos import Island, MosRow, draw_row
from ..draw.vias import licon_row, licon_column, mcon_row, mcon_column
from ..tech import rule, snap

TAP_W = snap(rule("licon.1") + 2 * rule("licon.5c"))   # ring width: a licon and its enclosure
RING_CLEAR = 0.30    # guarded shapes to the ring's inner edge: >= difftap.3, li.3, m1.2, poly.4
SIDES = ("bottom", "right", "top", "left")
CORNER_CLEAR = 0.25  # top and bottom cuts start this far inside the corner: licon.2, ct.2


@dataclass(frozen=True)
class Ring:
    kind: str       # "p": p+ tap in the substrate; "n": n+ tap in an n-well
    net: str
    guards: Box     # what the ring must enclose
    inner: Box      # the ring's hole
    outer: Box
    met1: tuple[Box, ...]

    def declaration(self) -> dict:
        g = self.guards
        return {"kind": self.kind, "net": self.net, "guards": [g.x1, g.y1, g.x2, g.y2]}


def side_boxes(inner: Box, w: float) -> dict[str, Box]:
    """The four sides of a ring of width w around `inner`; bottom and top hold the corners."""
    o = inner.grown(w)
    return {
        "bottom": Box(o.x1, o.y1, o.x2, inner.y1),
        "top": Box(o.x1, inner.y2, o.x2, o.y2),
        "left": Box(o.x1, inner.y1, inner.x1, inner.y2),
        "right": Box(inner.x2, inner.y1, o.x2, inner.y2),
    }


def ring_around(cv: Canvas, kind: str, net: str, guards: Box) -> Ring:
    """Draw a closed ring of `kind` on `net` around `guards`, at RING_CLEAR from it."""
    if kind not in ("p", "n"):
        raise DesignError(f"{cv.name}: ring kind {kind!r} is neither 'p' nor 'n'")
    inner = guards.grown(RING_CLEAR).snapped()
    outer = inner.grown(TAP_W)
    implant = "psdm" if kind == "p" else "nsdm"
    hl = rule("licon.1") / 2
    o = inner.grown(TAP_W)
    met = []
    for side in SIDES:
        b = side_boxes(inner, TAP_W)[side]
        cv.box("tap", b)
        cv.box(implant, b.grown(rule("nsd.5a")))
        met.append(cv.box("met1", b))
        # li and cuts: the left and right sides run through the corners, top and bottom between
        if side in ("left", "right"):
            cv.box("li", Box(b.cx - hl, o.y1, b.cx + hl, o.y2))
            licon_column(cv, b.cx, o.y1 + rule("licon.7"), o.y2 - rule("licon.7"))
            mcon_column(cv, b.cx, o.y1 + 0.1, o.y2 - 0.1)
        else:
            cv.box("li", Box(inner.x1 - TAP_W / 2, b.cy - hl, inner.x2 + TAP_W / 2, b.cy + hl))
            licon_row(cv, b.cy, inner.x1 + CORNER_CLEAR, inner.x2 - CORNER_CLEAR)
            mcon_row(cv, b.cy, inner.x1 + CORNER_CLEAR, inner.x2 - CORNER_CLEAR)
    if kind == "n":
        cv.box("nwell", outer.grown(rule("difftap.10")))
    return Ring(kind, net, guards, inner, outer, tuple(met))


def strap(cv: Canvas, ring: Ring, shape: Box, toward: str) -> Box:
    """Join a met1 shape to the ring's met1 by a horizontal strap of the shape's height."""
    if toward == "left":
        return cv.box("met1", Box(ring.inner.x1, shape.y1, shape.x1 + 0.01, shape.y2))
    if toward == "right":
        return cv.box("met1", Box(shape.x2 - 0.01, shape.y1, ring.inner.x2, shape.y2))
    raise DesignError(f"strap toward {toward!r}")


@dataclass(frozen=True)
class GuardRing:
    """Sign-off cell of both rings: nfet (GN, DN, source and body VSS) in a p+ ring, pfet (GP, DP,
    source and body VDD) in an n+ ring in n-well. w, l in um."""
    about = "p+ ring around an nfet and n+ ring in n-well around a pfet, bodies on the rings"
    name: str = "guard_ring"
    w: float = 1.0
    l: float = 0.15

    ports = ("VSS", "VDD", "GN", "DN", "GP", "DP")

    def rows(self) -> dict[str, MosRow]:
        return {
            "n": MosRow("n", self.l, (Island(self.w, ("GN",), ("top",), ("VSS", "DN")),),
                        up=("DN",), down=("VSS",), body="VSS"),
            "p": MosRow("p", self.l, (Island(self.w, ("GP",), ("top",), ("VDD", "DP")),),
                        up=("DP",), down=("VDD",), body="VDD"),
        }

    def validate(self) -> None:
        for r in self.rows().values():
            r.validate(self.name)

    def devices(self):
        r = self.rows()
        return r["n"].devices("MN") + r["p"].devices("MP")

    def draw(self) -> tuple[Canvas, list[Ring]]:
        self.validate()
        cv = Canvas(self.name)
        rows = self.rows()
        gn = draw_row(cv, rows["n"], 0.0, 0.0)
        pr = ring_around(cv, "p", "VSS", gn.bbox)
        strap(cv, pr, gn.buses["VSS"], "left")
        # the n-well ring to the right: p+ tap to n-well (difftap.11) and the well's own enclosure
        gap = rule("difftap.11") + rule("difftap.10") + TAP_W + RING_CLEAR + 0.2
        x0 = snap(pr.outer.x2 + gap + (gn.diffs[0].x1 - gn.bbox.x1))
        gp = draw_row(cv, rows["p"], x0, 0.0)
        nr = ring_around(cv, "n", "VDD", gp.bbox)
        strap(cv, nr, gp.buses["VDD"], "left")
        pin(cv, "VSS", "met1", pr.met1[0])
        pin(cv, "VDD", "met1", nr.met1[0])
        pin(cv, "GN", "met1", gn.bars[("GN", "top")][0])
        pin(cv, "DN", "met1", gn.buses["DN"])
        pin(cv, "GP", "met1", gp.bars[("GP", "top")][0])
        pin(cv, "DP", "met1", gp.buses["DP"])
        return cv, [pr, nr]
