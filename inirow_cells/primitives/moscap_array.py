"""Binary-weighted nfet MOS-capacitor array (design review O1).

A unit is one nfet finger whose gate is the comparator node and whose source and drain sit on
the bit's control line, body on VSS: control at 0 V inverts the channel (unit on), control at
VDD leaves only the overlap capacitance (unit off).

Bit k has 2^k units. Each row holds the units of one bit on one diffusion island; bit k >= 1 is
split into two rows of 2^(k-1) units placed symmetrically about the centre row, which holds
bit 0, and every row is centred in x: each bit's centroid is the array's centre. Rows from the
bottom: b(B-1)a ... b1a, b0, b1b ... b(B-1)b. Control lines c[k] (met2) run on the left, the node
line (met2) on the right; the array sits in a p+ guard ring on VSS.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import DesignError
from ..draw.canvas import Box, Canvas
from ..draw.labels import pin
from ..draw.mos import Island, MosRow, RowGeom, check_length, draw_row, gate_centre, island_width
from ..draw.vias import via1_at
from ..tech import DEVICES, rule, snap
from .guard_ring import Ring, ring_around

ROW_GAP = 1.24     # top diffusion edge of a row to the bottom diffusion edge of the next
M2_W = snap(rule("via.1a") + 2 * rule("m2.5"))
M2_PITCH = snap(M2_W + rule("m2.2"))


def ctrl(k: int) -> str:
    return f"c[{k}]"


@dataclass(frozen=True)
class MoscapArray:
    """w, l: unit width and length (um); bits: B, units 1, 2, ... 2^(B-1)."""
    about = "binary-weighted nfet MOS-capacitor array, 1 to 2^(B-1) units, in a p+ guard ring"
    name: str = "moscap_array"
    w: float = 0.42
    l: float = 0.30
    bits: int = 6
    node: str = "node"

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.node,) + tuple(ctrl(k) for k in range(self.bits)) + ("VSS",)

    def validate(self) -> None:
        check_length(self.name, "w", self.w, DEVICES["n"]["w_min"])
        check_length(self.name, "l", self.l, DEVICES["n"]["l_min"])
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or not 1 <= self.bits <= 8:
            raise DesignError(f"{self.name}: bits = {self.bits!r} is not a whole number 1 to 8")

    def row_order(self) -> list[tuple[int, int]]:
        """(bit, units) of each row from the bottom."""
        lower = [(k, 2 ** (k - 1)) for k in range(self.bits - 1, 0, -1)]
        return lower + [(0, 1)] + lower[::-1]

    def rows(self) -> list[MosRow]:
        out = []
        for k, n in self.row_order():
            c = ctrl(k)
            out.append(MosRow("n", self.l, (Island(self.w, (self.node,) * n, ("top",) * n,
                                                   (c,) * (n + 1)),),
                              up=(), down=(c,), body="VSS"))
        return out

    def devices(self):
        devs = []
        for i, r in enumerate(self.rows()):
            devs += r.devices(f"C{i}_")
        return devs

    def placements(self) -> list[tuple[int, int, float, float]]:
        """(bit, units, x of the diffusion's left edge, y centre) of each row, in um."""
        out = []
        y = 0.0
        for k, n in self.row_order():
            out.append((k, n, snap(-island_width(n, self.l) / 2), snap(y + self.w / 2)))
            y = snap(y + self.w + ROW_GAP)
        return out

    def unit_centres(self) -> dict[int, list[tuple[float, float]]]:
        """Gate centres (um) of each bit's units, where draw() places them."""
        centres: dict[int, list[tuple[float, float]]] = {}
        for k, n, x0, yc in self.placements():
            centres.setdefault(k, []).extend((gate_centre(x0, f, self.l), yc) for f in range(n))
        return centres

    def draw(self) -> tuple[Canvas, list[Ring]]:
        self.validate()
        cv = Canvas(self.name)
        geos: list[tuple[int, RowGeom]] = []
        for (k, n, x0, yc), r in zip(self.placements(), self.rows()):
            geos.append((k, draw_row(cv, r, x0, yc)))
        xmin = min(g.bbox.x1 for _, g in geos)
        xmax = max(g.bbox.x2 for _, g in geos)
        # control lines on the left, c[0] nearest; the node line on the right
        xs = {k: snap(xmin - 0.3 - M2_W / 2 - k * M2_PITCH) for k in range(self.bits)}
        xn = snap(xmax + 0.3 + M2_W / 2)
        ys: dict[int, list[float]] = {}
        yn = []
        for k, g in geos:
            bus = g.buses[ctrl(k)]
            cv.box("met1", Box(xs[k] - 0.1, bus.y1, bus.x1 + 0.01, bus.y2))
            via1_at(cv, xs[k], bus.cy)
            ys.setdefault(k, []).append(bus.cy)
            bar = g.bars[(self.node, "top")][0]
            cv.box("met1", Box(bar.x2 - 0.01, bar.y1, xn + 0.1, bar.y2))
            via1_at(cv, xn, bar.cy)
            yn.append(bar.cy)
        half = M2_W / 2
        lines = {}
        for k in range(self.bits):
            lo, hi = min(ys[k]), max(ys[k])
            lines[k] = cv.box("met2", Box(xs[k] - half, lo - half, xs[k] + half, hi + half))
        node_line = cv.box("met2", Box(xn - half, min(yn) - half, xn + half, max(yn) + half))
        content = cv.bbox()
        ring = ring_around(cv, "p", "VSS", content)
        for k in range(self.bits):
            pin(cv, ctrl(k), "met2", lines[k])
        pin(cv, self.node, "met2", node_line)
        pin(cv, "VSS", "met1", ring.met1[0])
        return cv, [ring]
