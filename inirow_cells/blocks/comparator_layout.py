"""Layout of the trimmed comparator: the rows of its design object placed in bands and banks."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..draw.canvas import Box, Canvas
from ..draw.labels import pin
from ..draw.mos import MosRow, RowGeom, draw_row, island_width
from ..draw.route import TRUNK_PITCH, Router
from ..draw.wire import connect
from ..primitives.guard_ring import Ring, ring_around
from ..primitives.moscap_array import CHANNEL_CLEAR, ctrl
from ..tech import rule, snap

GROUP_GAP = 1.2       # diffusion to diffusion between groups of one band
BAND_GAP = 0.6        # between the extents of two bands
REGION_GAP = 1.4      # ring to ring between an nfet region and an n-well region
BLOCK_GAP = 2.0       # bank to core


@dataclass
class Pins:
    """met1 pins by net, gathered from every drawn group."""
    by_net: dict[str, list[Box]] = field(default_factory=dict)

    def add(self, geo: RowGeom) -> None:
        for net, bus in geo.buses.items():
            self.by_net.setdefault(net, []).append(bus)
        for (gate, _), bars in geo.bars.items():
            self.by_net.setdefault(gate, []).extend(bars)

    def __getitem__(self, net: str) -> list[Box]:
        return self.by_net.get(net, [])


def row_width(row: MosRow) -> float:
    widths = [island_width(len(i.gates), row.l) for i in row.islands]
    return snap(sum(widths) + (len(widths) - 1) * rule("difftap.3"))


def extent(row: MosRow) -> tuple[float, float]:
    """Reach of a row's drawing below and above its centre line (um)."""
    cv = Canvas("scratch")
    geo = draw_row(cv, row, 0.0, 0.0)
    return -geo.bbox.y1, geo.bbox.y2


def band(cv: Canvas, pins: Pins, groups: list[tuple[MosRow, float]], bottom: float) -> Box:
    """Draw groups (row, x of its centre) on one centre line whose lowest reach is `bottom`,
    cover them with one implant, and return the band's extent."""
    below = max(extent(r)[0] for r, _ in groups)
    yc = snap(bottom + below)
    boxes, diffs = [], []
    for row, xc in groups:
        geo = draw_row(cv, row, snap(xc - row_width(row) / 2), yc)
        pins.add(geo)
        boxes.append(geo.bbox)
        diffs += geo.diffs
    kind = groups[0][0].kind
    hull = Box(min(d.x1 for d in diffs), min(d.y1 for d in diffs),
               max(d.x2 for d in diffs), max(d.y2 for d in diffs))
    cv.box("nsdm" if kind == "n" else "psdm", hull.grown(rule("nsd.5a")))
    out = boxes[0]
    for b in boxes[1:]:
        out = out.union(b)
    return out


def spread(widths: list[float], gap: float = GROUP_GAP) -> list[float]:
    """Centres of groups of these widths in a line about x = 0."""
    total = sum(widths) + gap * (len(widths) - 1)
    x = -total / 2
    out = []
    for w in widths:
        out.append(snap(x + w / 2))
        x += w + gap
    return out


def side_of(ring: Ring, side: str) -> Box:
    """A ring's met1 on one side, found by its place, so that a ring drawn without one
    side still yields the others."""
    flat = [b for b in ring.met1 if b.w > b.h]
    tall = [b for b in ring.met1 if b.h >= b.w]
    pick = {"bottom": lambda: min(flat, key=lambda b: b.y1),
            "left": lambda: min(tall, key=lambda b: b.x1)}
    return pick[side]()


def inside(boxes: list[Box], ring: Ring) -> list[Box]:
    """The pins that lie within a ring."""
    r = ring.inner
    return [b for b in boxes if r.x1 <= b.x1 and b.x2 <= r.x2 and r.y1 <= b.y1 and b.y2 <= r.y2]


def draw(design) -> tuple[Canvas, list[Ring]]:
    d = design
    cv = Canvas(d.name)
    pins = Pins()
    router = Router(cv)
    rings: list[Ring] = []

    # nfet core, from the tail band up
    rows = d.rows()
    logic = [rows[n] for n in ("nor_n_left", "buffer_n_left", "tail", "buffer_n_right",
                               "nor_n_right")]
    b1 = band(cv, pins, list(zip(logic, spread([row_width(r) for r in logic]))), 0.0)

    b2 = band(cv, pins, [(rows["pair"], 0.0)], b1.y2 + BAND_GAP)

    latch = [rows["latch_n_left"], rows["latch_n_right"]]
    b3 = band(cv, pins, list(zip(latch, spread([row_width(r) for r in latch], 3.0))),
              b2.y2 + BAND_GAP)
    core_n = b1.union(b2).union(b3)
    ring_n = ring_around(cv, "p", "VSS", core_n)
    rings.append(ring_n)

    # pfet core in its n-well
    latch_p = [rows["latch_p_left"], rows["latch_p_right"]]
    p_bottom = ring_n.outer.y2 + REGION_GAP + 0.3 + 0.29
    b4 = band(cv, pins, list(zip(latch_p, spread([row_width(r) for r in latch_p], 3.0))),
              p_bottom)

    logic_p = [rows[n] for n in ("nor_p_left", "buffer_p_left", "reset_left", "reset_right",
                                 "buffer_p_right", "nor_p_right")]
    b5 = band(cv, pins, list(zip(logic_p, spread([row_width(r) for r in logic_p]))),
              b4.y2 + BAND_GAP)
    ring_p = ring_around(cv, "n", "VDD", b4.union(b5))
    rings.append(ring_p)
    core = ring_n.outer.union(ring_p.outer)
    cv.regions["core nfets"] = ring_n.outer
    cv.regions["core pfets"] = ring_p.outer

    # trim banks, one a side
    banks = {}
    for side, sign in (("p", -1), ("n", 1)):
        banks[side] = draw_bank(cv, pins, router, d, side, sign, core, rings)

    # nets of the core, each by one rail
    connect(router, "CLK", pins["CLK"])
    for node in ("op", "on", "xp", "xn"):
        side = node[1]
        connect(router, node, pins[node], lines=(banks[side]["nodes"][node],))
    for net in ("tail", "setp", "setn", "OUTP", "OUTN"):
        connect(router, net, pins[net])
    connect(router, "VSS", inside(pins["VSS"], ring_n) + [side_of(ring_n, "bottom")],
            near=side_of(ring_n, "bottom").cy)
    # The pfet core's supply joins its ring on the left, which a ring drawn without its top
    # side still has.
    connect(router, "VDD", inside(pins["VDD"], ring_p) + [side_of(ring_p, "left")])
    for side in "pn":
        bank = banks[side]
        connect(router, "VSS", [side_of(bank["ring_n"], "bottom"), side_of(ring_n, "bottom")])
        connect(router, "VDD", [side_of(bank["ring_p"], "bottom"), side_of(ring_p, "bottom")])
    router.finish()

    # ports on metal in the top cell
    pin(cv, "VSS", "met1", side_of(ring_n, "bottom"))
    pin(cv, "VDD", "met1", side_of(ring_p, "bottom"))
    for net in ("CLK", "INP", "INN", "OUTP", "OUTN"):
        pin(cv, net, "met1", pins[net][0])
    for side in "pn":
        for k in range(d.bits):
            pin(cv, f"t{side}[{k}]", "met1", pins[f"t{side}[{k}]"][0])

    # The benches probe OP and ON, which keep their names under a layout fault only when
    # labelled in the top cell. A text without a pin shape makes no port.
    for net in ("op", "on"):
        box = pins[net][0]
        cv.text("met1_label", net, box.cx, box.cy)
    return cv, rings


def draw_bank(cv: Canvas, pins: Pins, router: Router, d, side: str, sign: int, core: Box,
              rings: list[Ring]) -> dict:
    """One side's trim bank beside the core: its two arrays, their control lines, and the
    control-line inverters below them, nfets in the arrays' p+ ring and pfets in an n-well."""
    arrays = d.arrays()
    near, far = arrays[f"o{side}"], arrays[f"x{side}"]
    width = near.width()
    lines = CHANNEL_CLEAR * 2 + (d.bits - 1) * TRUNK_PITCH

    # inverters first, at the bank's floor
    drivers = d.driver_rows(side)
    drivers_n, drivers_p = drivers["n"], drivers["p"]
    total = 2 * width + lines + 2 * (CHANNEL_CLEAR + 0.5)
    inner_edge = core.x1 - BLOCK_GAP if sign < 0 else core.x2 + BLOCK_GAP
    outer_edge = inner_edge + sign * total
    mid = (inner_edge + outer_edge) / 2
    widths = [row_width(r) for r in drivers_n]
    centres = [mid + x for x in spread(widths, GROUP_GAP + 0.3)]
    if sign > 0:
        centres = [2 * mid - x for x in centres]
    y = core.y1
    bp = band(cv, pins, list(zip(drivers_p, centres)), y)
    ring_p = ring_around(cv, "n", "VDD", bp)
    rings.append(ring_p)
    bn = band(cv, pins, list(zip(drivers_n, centres)),
              ring_p.outer.y2 + REGION_GAP + 0.3 + 0.29)

    # arrays above, lines between them
    y0 = bn.y2 + BAND_GAP + 1.3
    left_x = min(inner_edge, outer_edge) + CHANNEL_CLEAR + 0.5
    order = [far, near] if sign < 0 else [near, far]
    geos = {}
    xs = [left_x, left_x + width + lines]
    for a, x0, mirror in zip(order, xs, (True, False)):
        geos[a.name] = (a.draw_rows(cv, x0, y0, mirror=mirror), mirror)
    channel = (left_x + width, left_x + width + lines)
    if sign < 0:
        line_x = {k: snap(channel[0] + CHANNEL_CLEAR + k * TRUNK_PITCH) for k in range(d.bits)}
    else:
        line_x = {k: snap(channel[1] - CHANNEL_CLEAR - k * TRUNK_PITCH) for k in range(d.bits)}
    nodes = {}
    for a in order:
        geo, mirror = geos[a.name]
        node = a.name.rsplit("_", 1)[1]
        for k in range(d.bits):
            for bus in geo.pins.get(ctrl(k), []):
                router.drop(f"c{side}[{k}]", line_x[k], bus)
        node_x = snap(geo.bbox.x1 - CHANNEL_CLEAR if mirror else geo.bbox.x2 + CHANNEL_CLEAR)
        nodes[node] = node_x
        bars = geo.pins[a.node]
        for yb in sorted({round(b.cy, 4) for b in bars}):
            same = [b for b in bars if abs(b.cy - yb) < 1e-6]
            bar = min(same, key=lambda b: b.x1) if mirror else max(same, key=lambda b: b.x2)
            router.drop(node, node_x, bar)
    content = geos[order[0].name][0].bbox.union(geos[order[1].name][0].bbox)
    guards = Box(content.x1 - CHANNEL_CLEAR - 0.3, bn.y1, content.x2 + CHANNEL_CLEAR + 0.3,
                 content.y2).union(bn)
    ring_n = ring_around(cv, "p", "VSS", guards)
    rings.append(ring_n)
    cv.regions[f"{side} arrays and inverter nfets"] = ring_n.outer
    cv.regions[f"{side} inverter pfets"] = ring_p.outer
    for a in order:
        cv.regions[f"{a.name.rsplit('_', 1)[1]} array"] = geos[a.name][0].bbox
    for a in order:
        geo, mirror = geos[a.name]
        for bar in geo.vss:
            if mirror:
                cv.box("met1", Box(ring_n.inner.x1, bar.y1, bar.x1 + 0.01, bar.y2))
            else:
                cv.box("met1", Box(bar.x2 - 0.01, bar.y1, ring_n.inner.x2, bar.y2))

    # lines to inverters, inputs to ports, supplies to rings
    connect(router, "VSS", inside(pins["VSS"], ring_n) + [side_of(ring_n, "bottom")],
            near=side_of(ring_n, "bottom").cy)
    connect(router, "VDD", inside(pins["VDD"], ring_p) + [side_of(ring_p, "bottom")],
            near=side_of(ring_p, "bottom").cy)
    for k in range(d.bits):
        c, t = f"c{side}[{k}]", f"t{side}[{k}]"
        connect(router, c, pins[c], lines=(line_x[k],))
        connect(router, t, pins[t])
    return {"nodes": nodes, "ring_n": ring_n, "ring_p": ring_p}
