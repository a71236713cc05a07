"""A MOS row with fingers: diffusion islands, gate bars and one met1 bus a net."""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import DesignError
from ..tech import DEVICES, rule, snap
from .canvas import Box, Canvas
from .vias import licon_at, licon_column, mcon_at

# Derived pitches, each from its rules.
LICON = rule("licon.1")
SEG_INNER = snap(2 * rule("licon.11") + LICON)          # source/drain between two gates
SEG_END = snap(rule("licon.11") + LICON + rule("licon.5c"))  # end segment, >= poly.7
assert SEG_END >= rule("poly.7")
BUS_H = snap(rule("ct.1") + 2 * rule("m1.5"))            # met1 bus height
BUS_PITCH = snap(BUS_H + rule("m1.2"))
BUS_FIRST = 0.30                                         # diffusion edge to first bus centre
BAR_POLY_H = snap(LICON + 2 * rule("licon.8a"))
BAR_ALONE = 0.51      # diffusion edge to a bar centre with no bus between (poly.2 to end caps)
BAR_GAP_MIN = 0.31    # poly gap between two bars on one side (npc.2 with licon.15 on both)


@dataclass(frozen=True)
class Island:
    """One diffusion island: `gates[k]` is finger k's gate net and `sides[k]` the side of its
    bar; `segments` are the nf + 1 source/drain nets from left to right."""
    w: float
    gates: tuple[str, ...]
    sides: tuple[str, ...]
    segments: tuple[str, ...]


@dataclass(frozen=True)
class Device:
    """One finger: nets, model, width and length (um), and its drain and source diffusion,
    area (um2) and perimeter (um) with the gate edge, as extraction reports them."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float


@dataclass(frozen=True)
class MosRow:
    """A row of islands of one device kind ("n" or "p") and one channel length."""
    kind: str
    l: float
    islands: tuple[Island, ...]
    up: tuple[str, ...]
    down: tuple[str, ...]
    body: str

    def validate(self, where: str) -> None:
        if self.kind not in DEVICES:
            raise DesignError(f"{where}: device kind {self.kind!r} is neither 'n' nor 'p'")
        dev = DEVICES[self.kind]
        check_length(where, "l", self.l, dev["l_min"])
        if not self.islands:
            raise DesignError(f"{where}: a row holds at least one island")
        for isl in self.islands:
            check_length(where, "w", isl.w, dev["w_min"])
            nf = len(isl.gates)
            if nf < 1 or len(isl.sides) != nf or len(isl.segments) != nf + 1:
                raise DesignError(f"{where}: an island needs nf gates, nf sides, nf + 1 segments")
            for s in isl.sides:
                if s not in ("top", "bottom"):
                    raise DesignError(f"{where}: gate side {s!r} is neither 'top' nor 'bottom'")
            for net in isl.segments:
                if net not in self.up and net not in self.down:
                    raise DesignError(f"{where}: segment net {net!r} has no bus")
        if set(self.up) & set(self.down):
            raise DesignError(f"{where}: a net has one bus, above or below")

    def devices(self, prefix: str) -> list[Device]:
        """One device a finger, drain on its left segment, source on its right. A segment
        between two gates is shared, so each finger takes half its area and perimeter."""
        model = DEVICES[self.kind]["model"]
        out = []
        k = 0
        for isl in self.islands:
            nf = len(isl.gates)
            for f, g in enumerate(isl.gates):
                (ad, pd), (as_, ps) = (segment_share(isl.w, j, nf) for j in (f, f + 1))
                out.append(Device(f"{prefix}{k}", isl.segments[f], g, isl.segments[f + 1],
                                  self.body, model, isl.w, self.l, ad, as_, pd, ps))
                k += 1
        return out


def segment_share(w: float, j: int, nf: int) -> tuple[float, float]:
    """(area um2, perimeter um) of segment j of an island of nf fingers that falls to one of
    the fingers beside it. The perimeter includes the gate edges, as the kit's models expect."""
    length, share = (SEG_END, 1) if j in (0, nf) else (SEG_INNER, 2)
    return w * length / share, 2 * (length + w) / share


def island_width(nf: int, l: float) -> float:
    """Diffusion length (um) of an island of nf fingers of channel length l."""
    return snap(2 * SEG_END + nf * l + (nf - 1) * SEG_INNER)


def gate_centre(x0: float, f: int, l: float) -> float:
    """x centre (um) of finger f of an island whose diffusion starts at x0."""
    return snap(x0 + SEG_END + f * (l + SEG_INNER) + l / 2)


def check_length(where: str, what: str, value, least: float) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {what} = {value!r} is not a number")
    if value != value or value < least - 1e-9:
        raise DesignError(f"{where}: {what} = {value} um is below the least {least} um")
    if abs(snap(value) - value) > 1e-9:
        raise DesignError(f"{where}: {what} = {value} um is off the 0.005 um grid")


@dataclass
class RowGeom:
    buses: dict[str, Box] = field(default_factory=dict)
    bars: dict[tuple[str, str], list[Box]] = field(default_factory=dict)
    diffs: list[Box] = field(default_factory=list)
    bbox: Box | None = None


def bar_offset(levels: int) -> float:
    """Diffusion edge to the centre of a gate bar beyond `levels` buses (um)."""
    return snap(BUS_FIRST + levels * BUS_PITCH) if levels else BAR_ALONE


def draw_row(cv: Canvas, row: MosRow, x0: float, yc: float,
             levels: tuple[int, int] = (0, 0)) -> RowGeom:
    """Draw `row` with its first island's left edge at x0 and islands centred on yc.
    `levels` leaves room for at least that many buses above and below, so that rows of
    one array put their gate bars at equal offsets.

    From the top: bars of gates on the "top" side, buses of the nets in `up` (innermost
    first), the islands, buses of `down`, bars on the "bottom" side. A segment's li strip
    passes under the nearer buses without a cut and ends on an mcon at its own bus.
    """
    row.validate(cv.name)
    geo = RowGeom()
    L = row.l
    strips = []        # (net, cx, y_lo, y_hi) of each segment's licon column span
    fingers = []       # (gate, side, cx, diff box)
    x = x0
    for isl in row.islands:
        nf = len(isl.gates)
        y1 = snap(yc - snap(isl.w / 2))
        d = Box(x, y1, snap(x + island_width(nf, L)), y1 + isl.w)
        geo.diffs.append(cv.box("diff", d))
        gx = snap(x + SEG_END)
        for f in range(nf + 1):
            if f == 0:
                cx = snap(x + rule("licon.5c") + LICON / 2)
            else:
                cx = snap(gx + (f - 1) * (L + SEG_INNER) + L + rule("licon.11") + LICON / 2)
            ys = licon_column(cv, cx, d.y1 + rule("licon.5c"), d.y2 - rule("licon.5c"))
            strips.append((isl.segments[f], cx, ys[0] - LICON / 2, ys[-1] + LICON / 2))
        for f in range(nf):
            fingers.append((isl.gates[f], isl.sides[f], gate_centre(x, f, L), d))
        x = snap(d.x2 + rule("difftap.3"))
    yt = max(b.y2 for b in geo.diffs)
    yb = min(b.y1 for b in geo.diffs)

    bus_y = {}
    for k, net in enumerate(row.up):
        bus_y[net] = snap(yt + BUS_FIRST + k * BUS_PITCH)
    for k, net in enumerate(row.down):
        bus_y[net] = snap(yb - BUS_FIRST - k * BUS_PITCH)
    bar_y = {
        "top": snap(yt + bar_offset(max(len(row.up), levels[0]))),
        "bottom": snap(yb - bar_offset(max(len(row.down), levels[1]))),
    }

    # source/drain strips and buses
    hl = LICON / 2
    span: dict[str, list[float]] = {}
    for net, cx, lo, hi in strips:
        by = bus_y[net]
        top = max(hi + rule("li.5"), by + hl)
        bot = min(lo - rule("li.5"), by - hl)
        cv.box("li", Box(cx - hl, bot, cx + hl, top))
        mcon_at(cv, cx, by)
        span.setdefault(net, []).append(cx)
    for net, xs in span.items():
        e = hl + rule("m1.5")
        by = bus_y[net]
        geo.buses[net] = cv.box("met1", Box(min(xs) - e, by - BUS_H / 2, max(xs) + e, by + BUS_H / 2))

    # gate bars: one a run of neighbouring fingers that share a gate net and a side
    bar_spans = {"top": [], "bottom": []}
    for side in ("top", "bottom"):
        runs: list[tuple[str, list[tuple[float, Box]]]] = []
        for gate, s, cx, d in sorted(fingers, key=lambda f: f[2]):
            if s != side:
                continue
            if runs and runs[-1][0] == gate:
                runs[-1][1].append((cx, d))
            else:
                runs.append((gate, [(cx, d)]))
        for gate, fs in runs:
            by = bar_y[side]
            xs = [cx for cx, _ in fs]
            e = hl + rule("licon.8a")
            bar = Box(min(xs) - e, by - BAR_POLY_H / 2, max(xs) + e, by + BAR_POLY_H / 2)
            bar_spans[side].append(bar)
            cv.box("poly", bar)
            cv.box("npc", bar.grown(rule("licon.15") - rule("licon.8a")))
            for cx, d in fs:
                if side == "top":
                    cv.box("poly", Box(cx - L / 2, d.y1 - rule("poly.8"), cx + L / 2, bar.y2))
                else:
                    cv.box("poly", Box(cx - L / 2, bar.y1, cx + L / 2, d.y2 + rule("poly.8")))
                licon_at(cv, cx, by)
                mcon_at(cv, cx, by)
            li_e = hl + 0.10
            cv.box("li", Box(min(xs) - li_e, by - hl, max(xs) + li_e, by + hl))
            m_e = hl + rule("m1.5") + 0.02
            geo.bars.setdefault((gate, side), []).append(
                cv.box("met1", Box(min(xs) - m_e, by - BUS_H / 2, max(xs) + m_e, by + BUS_H / 2)))
        spans = sorted(bar_spans[side], key=lambda b: b.x1)
        for a, b in zip(spans, spans[1:]):
            if b.x1 - a.x2 < BAR_GAP_MIN - 1e-9:
                raise DesignError(f"{cv.name}: two gate bars on the {side} side lie closer than "
                                  f"{BAR_GAP_MIN} um; put one gate on the other side")

    # implant over all islands together (nsd.5a / psd.5a), at least nsd.1 wide
    imp = "nsdm" if row.kind == "n" else "psdm"
    hullb = Box(min(b.x1 for b in geo.diffs), yb, max(b.x2 for b in geo.diffs), yt)
    ib = hullb.grown(rule("nsd.5a"))
    cv.box(imp, ib)
    allb = [ib] + list(geo.buses.values()) + [b for v in geo.bars.values() for b in v]
    allb += [Box(b.x1, b.y1 - 0.02, b.x2, b.y2 + 0.02) for b in bar_spans["top"] + bar_spans["bottom"]]
    bx = allb[0]
    for b in allb[1:]:
        bx = bx.union(b)
    geo.bbox = bx
    return geo
