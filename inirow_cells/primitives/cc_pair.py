"""Common-centroid differential pair with dummies, in one row inside a p+ (or n+) guard ring.

Units of two fingers sharing a drain, in the order A B B A (repeated): device 1 (gate G1,
drain D1) is A, device 2 (G2, D2) is B; all sources on S. One dummy finger at each end of the
row, gate on the body, both sides on S. Gate bars: G1 above the row, G2 and the dummies below;
drain buses D1, D2 above, source bus S below.

The imbalance ratio r = dW/W widens device 1 and narrows device 2: W1 = W (1 + r/2),
W2 = W (1 - r/2), each snapped to the grid; `drawn_imbalance` is the ratio as drawn.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import DesignError
from ..draw.canvas import Canvas
from ..draw.labels import pin
from ..draw.mos import Island, MosRow, check_length, draw_row
from ..tech import DEVICES, snap
from .guard_ring import Ring, ring_around, strap


@dataclass(frozen=True)
class CcPair:
    """w: finger width (um); l: channel length (um); fingers: fingers a device, a multiple of 4;
    imbalance: dW/W (dimensionless, |r| < 0.5); kind: "n" (p+ ring, body VSS) or "p"."""
    about = "common-centroid differential pair (A B B A) with end dummies, in a guard ring"
    name: str = "cc_pair"
    w: float = 1.0
    l: float = 0.15
    fingers: int = 4
    imbalance: float = 0.0
    kind: str = "n"

    @property
    def body(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("D1", "D2", "G1", "G2", "S", self.body)

    def widths(self) -> tuple[float, float]:
        r = self.imbalance
        return snap(self.w * (1 + r / 2)), snap(self.w * (1 - r / 2))

    def drawn_imbalance(self) -> float:
        w1, w2 = self.widths()
        return (w1 - w2) / self.w

    def validate(self) -> None:
        if self.kind not in DEVICES:
            raise DesignError(f"{self.name}: device kind {self.kind!r} is neither 'n' nor 'p'")
        check_length(self.name, "w", self.w, DEVICES[self.kind]["w_min"])
        check_length(self.name, "l", self.l, DEVICES[self.kind]["l_min"])
        r = self.imbalance
        if isinstance(r, bool) or not isinstance(r, (int, float)) or r != r:
            raise DesignError(f"{self.name}: imbalance {r!r} is not a number")
        if r < 0:
            raise DesignError(f"{self.name}: imbalance {r} is negative; device 1 is the wider")
        if r >= 0.5:
            raise DesignError(f"{self.name}: imbalance {r} is not below 0.5")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) \
                or self.fingers < 4 or self.fingers % 4:
            raise DesignError(f"{self.name}: fingers = {self.fingers!r} is not a multiple of 4")
        w2 = self.widths()[1]
        if w2 < DEVICES[self.kind]["w_min"] - 1e-9:
            raise DesignError(f"{self.name}: device 2 at {w2} um is below the least width")

    def row(self) -> MosRow:
        w1, w2 = self.widths()
        units = list("ABBA") * (self.fingers // 4)
        dev = {"A": ("G1", "D1", "top", w1), "B": ("G2", "D2", "bottom", w2)}
        islands = []
        run: list[str] = []
        for u in units + [None]:
            if run and (u is None or dev[u][3] != dev[run[-1]][3]):
                gates, sides, segs = [], [], ["S"]
                for v in run:
                    g, d, side, _ = dev[v]
                    gates += [g, g]
                    sides += [side, side]
                    segs += [d, "S"]
                islands.append([dev[run[0]][3], gates, sides, segs])
                run = []
            if u is not None:
                run.append(u)
        # dummies at both ends: gate on the body, both sides on S
        islands[0][1].insert(0, self.body)
        islands[0][2].insert(0, "bottom")
        islands[0][3].insert(0, "S")
        islands[-1][1].append(self.body)
        islands[-1][2].append("bottom")
        islands[-1][3].append("S")
        return MosRow(self.kind, self.l,
                      tuple(Island(w, tuple(g), tuple(s), tuple(sg)) for w, g, s, sg in islands),
                      up=("D1", "D2"), down=("S",), body=self.body)

    def devices(self):
        return self.row().devices("M")

    def draw(self) -> tuple[Canvas, list[Ring]]:
        self.validate()
        cv = Canvas(self.name)
        geo = draw_row(cv, self.row(), 0.0, 0.0)
        ring = ring_around(cv, "p" if self.kind == "n" else "n", self.body, geo.bbox)
        left, right = sorted(geo.bars[(self.body, "bottom")], key=lambda b: b.x1)
        strap(cv, ring, left, "left")
        strap(cv, ring, right, "right")
        pin(cv, self.body, "met1", ring.met1[0])
        for net in ("D1", "D2", "S"):
            pin(cv, net, "met1", geo.buses[net])
        pin(cv, "G1", "met1", geo.bars[("G1", "top")][0])
        pin(cv, "G2", "met1", geo.bars[("G2", "bottom")][0])
        return cv, [ring]
