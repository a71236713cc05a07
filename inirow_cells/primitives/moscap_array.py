"""Binary-weighted MOS-capacitor array, common-centroid, with dummies."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import DesignError
from ..draw.canvas import Box, Canvas
from ..draw.labels import pin
from ..draw.mos import (Island, MosRow, bar_offset, check_length, draw_row, gate_centre,
                        island_width)
from ..draw.route import TRUNK_PITCH, Router
from ..tech import DEVICES, rule, snap
from .guard_ring import Ring, ring_around

DUMMY = -1                       # a dummy or isolating finger, gate on VSS
CHANNEL_CLEAR = 0.45             # rows to the nearest line
LINE_TO_RING = 0.15              # outermost line to the ring's guarded box


def ctrl(k: int) -> str:
    return f"c[{k}]"


def grid(units: int) -> tuple[int, int]:
    """Rows and columns, both odd, of the smallest near-square grid that holds `units`."""
    best = None
    for rows in range(1, units + 1, 2):
        cols = math.ceil(units / rows)
        cols += 1 - cols % 2
        if cols < rows:
            break
        key = (rows * cols - units, cols - rows)
        if best is None or key < best[0]:
            best = (key, rows, cols)
    return best[1], best[2]


@dataclass
class ArrayGeom:
    """Where draw_rows() put the nets: met1 pins by net, with the rows' extent."""
    pins: dict[str, list[Box]] = field(default_factory=dict)
    vss: list[Box] = field(default_factory=list)
    units: dict[int, list[tuple[float, float]]] = field(default_factory=dict)
    bbox: Box | None = None


@dataclass(frozen=True)
class MoscapArray:
    """Unit width w and length l in um, and bits first to B - 1 of 2^first ... 2^(B-1) units.
    With first above 0 the centre place, bit 0's, is a dummy. A pfet array (kind "p") has
    its body and dummies on VDD, and a unit is on while its line is high."""
    about = "binary-weighted MOS-capacitor array, common-centroid, with dummies"
    name: str = "moscap_array"
    w: float = 0.42
    l: float = 0.30
    bits: int = 6
    node: str = "node"
    first: int = 0
    kind: str = "n"

    @property
    def rail(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def ports(self) -> tuple[str, ...]:
        return (self.node,) + tuple(ctrl(k) for k in range(self.first, self.bits)) + (self.rail,)

    @property
    def units(self) -> int:
        return 2 ** self.bits - 2 ** self.first

    def validate(self) -> None:
        if self.kind not in ("n", "p"):
            raise DesignError(f"{self.name}: kind = {self.kind!r} is not n or p")
        check_length(self.name, "w", self.w, DEVICES[self.kind]["w_min"])
        check_length(self.name, "l", self.l, DEVICES[self.kind]["l_min"])
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or not 1 <= self.bits <= 8:
            raise DesignError(f"{self.name}: bits = {self.bits!r} is not a whole number 1 to 8")
        if isinstance(self.first, bool) or not isinstance(self.first, int) \
                or not 0 <= self.first < self.bits:
            raise DesignError(f"{self.name}: first = {self.first!r} is not a bit 0 to {self.bits - 1}")

    def grid(self) -> tuple[int, int]:
        return grid(self.units + (1 if self.first else 0))

    def pattern(self) -> list[list[int]]:
        """Bit of every place, rows from the bottom, DUMMY where the grid has room to spare.

        Each pair of rows that mirror through the centre is filled with the largest bit left,
        and the places that bit leaves over with whole smaller bits that fit exactly, so that
        most rows hold one or two bits."""
        rows, cols = self.grid()
        left = {k: 2 ** (k - 1) for k in range(max(1, self.first), self.bits)}
        halves = [cols] * (rows // 2) + [cols // 2]
        upper = []
        for slots in halves:
            row: list[int] = []
            while len(row) < slots and left:
                k = max(left)
                take = min(slots - len(row), left[k])
                row += [k] * take
                left[k] -= take
                if not left[k]:
                    del left[k]
                rest = slots - len(row)
                for j in sorted(left, reverse=True):
                    if left[j] == 2 ** (j - 1) and left[j] <= rest:
                        row += [j] * left[j]
                        rest -= left[j]
                        del left[j]
            upper.append(row + [DUMMY] * (slots - len(row)))
        if left:
            raise DesignError(f"{self.name}: the grid has no room for every unit")
        centre = upper.pop()
        middle = centre + [0 if self.first == 0 else DUMMY] + centre[::-1]
        lower = [r[::-1] for r in upper[::-1]]
        return upper + [middle] + lower

    def fingers(self) -> list[list[int]]:
        """Every row's fingers: units by bit, DUMMY at both ends, between bits and as padding
        so that all rows are equally long. The first and last rows are dummies only."""
        rows = []
        for places in self.pattern():
            runs: list[list[int]] = []
            for k in places:
                if runs and runs[-1][0] == k:
                    runs[-1].append(k)
                else:
                    runs.append([k])
            row = []
            for run in runs:
                if row and run[0] != DUMMY and row[-1] != DUMMY:
                    row.append(DUMMY)
                row += run
            rows.append(row)
        longest = max(len(r) for r in rows)
        n = len(rows)
        middle = n // 2
        if (longest - len(rows[middle])) % 2:
            longest += 1
        out = []
        for i, row in enumerate(rows):
            pad = longest - len(row)
            if i == middle:
                row = [DUMMY] * (pad // 2) + row + [DUMMY] * (pad // 2)
            elif i > middle:
                row = [DUMMY] * pad + row
            else:
                row = row + [DUMMY] * pad
            out.append([DUMMY] + row + [DUMMY])
        for i in range(middle):
            if out[n - 1 - i] != out[i][::-1]:
                raise DesignError(f"{self.name}: rows {i} and {n - 1 - i} do not mirror")
        edge = [DUMMY] * (longest + 2)
        return [edge] + out + [edge]

    def rows(self, mirror: bool = False) -> list[MosRow]:
        """Each row as a MosRow. Unit rows alternate between node bar above and node bar
        below, so neighbours share a bar; the bottom dummy row shares the VSS bar of the row
        above it, and the top dummy row has its own. The control nets of a row alternate
        between the VSS side and the node side, the net with more units first."""
        fingers = self.fingers()
        last = len(fingers) - 1
        out = []
        for i, row in enumerate(fingers):
            if mirror:
                row = row[::-1]
            segments = [self.segment_net(row, f, self.rail) for f in range(len(row) + 1)]
            if i in (0, last):
                node_side, vss_side = "bottom", "top"
            elif (i - 1) % 2:
                node_side, vss_side = "bottom", "top"
            else:
                node_side, vss_side = "top", "bottom"
            gates = tuple(self.node if k != DUMMY else self.rail for k in row)
            sides = tuple(node_side if k != DUMMY else vss_side for k in row)
            nets = sorted(set(segments), key=lambda s: (-segments.count(s), s))
            on_vss, on_node = tuple(nets[0::2]), tuple(nets[1::2])
            if i == 0:
                up, down = (), tuple(nets)
            elif i == last:
                up, down = tuple(nets), ()
            elif vss_side == "bottom":
                up, down = on_node, on_vss
            else:
                up, down = on_vss, on_node
            out.append(MosRow(self.kind, self.l, (Island(self.w, gates, sides, tuple(segments)),),
                              up=up, down=down, body=self.rail))
        return out

    @staticmethod
    def segment_net(row: list[int], f: int, rail: str = "VSS") -> str:
        """Net of the diffusion between fingers f - 1 and f, the line of the unit beside it,
        else of the nearest unit on the left, else on the right, else the rail."""
        for j in (f - 1, f):
            if 0 <= j < len(row) and row[j] != DUMMY:
                return ctrl(row[j])
        for j in list(range(f - 1, -1, -1)) + list(range(f, len(row))):
            if row[j] != DUMMY:
                return ctrl(row[j])
        return rail

    def devices(self):
        devs = []
        for i, r in enumerate(self.rows()):
            devs += r.devices(f"C{i}_")
        return devs

    def levels(self) -> int:
        """Bus levels on each side of a unit row, equal on both so that rows share bars."""
        inner = self.rows()[1:-1]
        return max(max(len(r.up), len(r.down)) for r in inner)

    def draw_rows(self, cv: Canvas, x0: float, y0: float, mirror: bool = False) -> ArrayGeom:
        """Draw the rows with their left diffusion edge at x0 and the lowest diffusion's
        bottom edge at y0, without lines or ring."""
        rows = self.rows(mirror)
        n = self.levels()
        offset = bar_offset(n)
        pitch = snap(self.w + 2 * offset)
        geo = ArrayGeom()
        yc = snap(y0 + self.w / 2)
        places = []
        for i in range(len(rows)):
            if i == len(rows) - 1:
                # The top dummy row faces a node bar, so it keeps poly spacing to it.
                yc = snap(places[-1] + self.w / 2 + offset + bar_offset(0) + self.w / 2)
            places.append(yc)
            yc = snap(yc + pitch)
        for i, (row, yc) in enumerate(zip(rows, places)):
            level = (n, 0) if i == 0 else (0, 0) if i == len(rows) - 1 else (n, n)
            g = draw_row(cv, row, x0, yc, level)
            for net, bus in g.buses.items():
                if net == "VSS":
                    geo.vss.append(bus)
                else:
                    geo.pins.setdefault(net, []).append(bus)
            for (gate, _), bars in g.bars.items():
                if gate == "VSS":
                    geo.vss += bars
                else:
                    geo.pins.setdefault(gate, []).extend(bars)
            isl = row.islands[0]
            for f, gate in enumerate(isl.gates):
                if gate != "VSS":
                    k = self.unit_bit(row, f)
                    geo.units.setdefault(k, []).append((gate_centre(x0, f, self.l), yc))
            geo.bbox = g.bbox if geo.bbox is None else geo.bbox.union(g.bbox)
        return geo

    @staticmethod
    def unit_bit(row: MosRow, f: int) -> int:
        seg = row.islands[0].segments[f]
        return int(seg[2:-1])

    def width(self) -> float:
        return island_width(len(self.fingers()[0]), self.l)

    def unit_centres(self) -> dict[int, list[tuple[float, float]]]:
        """Gate centres (um) of each bit's units, where draw() places them."""
        return self.draw_rows(Canvas("scratch"), 0.0, 0.0).units

    def draw(self) -> tuple[Canvas, list[Ring]]:
        self.validate()
        if self.kind != "n":
            raise DesignError(f"{self.name}: a pfet array is not drawn yet")
        cv = Canvas(self.name)
        geo = self.draw_rows(cv, 0.0, 0.0)
        router = Router(cv)

        # control lines left, c[0] nearest, node line right
        lines = {k: snap(geo.bbox.x1 - CHANNEL_CLEAR - k * TRUNK_PITCH) for k in range(self.bits)}
        node_x = snap(geo.bbox.x2 + CHANNEL_CLEAR)
        for k in range(self.bits):
            for bus in geo.pins[ctrl(k)]:
                router.drop(ctrl(k), lines[k], bus)
        for y in sorted({round(b.cy, 4) for b in geo.pins[self.node]}):
            bar = max((b for b in geo.pins[self.node] if abs(b.cy - y) < 1e-6), key=lambda b: b.x2)
            router.drop(self.node, node_x, bar)
        trunks = router.finish()

        content = cv.bbox()
        guards = Box(content.x1 - LINE_TO_RING, content.y1, content.x2 + LINE_TO_RING, content.y2)
        ring = ring_around(cv, "p", "VSS", guards)
        for bar in geo.vss:
            cv.box("met1", Box(bar.x2 - 0.01, bar.y1, ring.inner.x2, bar.y2))
        for k in range(self.bits):
            pin(cv, ctrl(k), "met2", trunks[(ctrl(k), lines[k])])
        pin(cv, self.node, "met2", trunks[(self.node, node_x)])
        pin(cv, "VSS", "met1", ring.met1[0])
        return cv, [ring]
