"""Hand equations of the trimmed comparator, on the kit's device figures at each corner."""
from __future__ import annotations

import contextlib
import dataclasses
import fcntl
import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

from .. import DesignError
from ..blocks.comparator import TrimmedComparator
from ..blocks.comparator_layout import GROUP_GAP, REGION_GAP, row_width
from ..conditions import CORNERS as GATE_CORNERS, SETTINGS, spec_row
from ..draw.route import RAIL_H, TRUNK_PITCH, TRUNK_W
from ..primitives.guard_ring import RING_CLEAR, TAP_W
from ..primitives.moscap_array import CHANNEL_CLEAR
from ..sizes import COMPARATOR, Fet
from ..tech import DEVICES, rule
from . import grid, kit_devices

BOLTZMANN = 1.380649e-23      # J/K
EPSILON_OX = 3.9 * 8.854e-12  # F/m

# Gate corners and the drift row from the locked limits, and the benches' conditions
CORNERS = {name: (c.process, c.vdd, c.temp) for name, c in GATE_CORNERS.items()}
_DRIFT = spec_row("drift")
DRIFT_LIMIT = _DRIFT["max"] * 1e-3                            # V
DRIFT_SAMPLES = _DRIFT["samples"]
DRIFT_BOX = [(vdd, temp) for vdd in _DRIFT["at"]["vdd"] for temp in _DRIFT["at"]["temp"]]
VCM = SETTINGS["vcm"]
OVERDRIVE = SETTINGS["overdrive"] * 1e-3
LOAD = SETTINGS["load_ff"] * 1e-15
LSB_WINDOW = (0.72e-3, 1.1e-3)   # V at the strongest corner, where a doubled bit 0 must fail

# Channel noise factor of the input pair, long-channel value
NOISE_GAMMA = 2 / 3


# Kit figures, read from the model files

class KitError(ValueError):
    pass


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as err:
        raise KitError(f"kit file {path}: {err.strerror}") from None


def _subckt(models: str, kind: str) -> str:
    match = re.search(rf"\.subckt\s+sky130_fd_pr__{kind}fet_01v8\s+d g s b", models)
    if not match:
        raise KitError(f"no {kind}fet_01v8 subcircuit in the kit's models_fet.spice")
    return models[match.start():models.index(".ends", match.start())]


def _number(pattern: str, text: str, what: str) -> float:
    match = re.search(pattern, text)
    if not match:
        raise KitError(f"kit: {what} not found")
    return float(match.group(1))


@dataclass(frozen=True)
class Kit:
    """Per kind: matching constant (V um), geometry factor of delvto, oxide (m) and overlap
    (F/m). Junctions come from the device table at each corner."""
    a_vt: dict
    geometry: dict
    tox: dict
    overlap: dict

    def mismatch_factor(self, kind: str, w: float, l: float) -> float:
        return eval(self.geometry[kind], {"__builtins__": {}}, {"w": w, "l": l})

    def sigma_vth(self, kind: str, fet: Fet) -> float:
        """Vth spread (V) of one device of `fingers` fingers, one instance a finger."""
        finger = self.a_vt[kind] / math.sqrt(fet.w * fet.l) * self.mismatch_factor(
            kind, fet.w, fet.l)
        return finger / math.sqrt(fet.fingers)

    def cox(self, kind: str) -> float:
        """F/um^2"""
        return EPSILON_OX / self.tox[kind] * 1e-12


@lru_cache(maxsize=4)
def read_kit(pdk_root: str | None = None) -> Kit:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A/libs.tech/combined"
    models = _read(combined / "continuous/models_fet.spice")
    globals_ = _read(combined / "continuous/models_global.spice")
    out = {k: {} for k in ("a_vt", "geometry", "tox", "overlap")}
    for kind in ("n", "p"):
        sub = _subckt(models, kind)
        out["a_vt"][kind] = _number(rf"sw_mm_vth0_sky130_fd_pr__{kind}fet_01v8 = ([0-9.e+-]+)",
                                    globals_, f"{kind}fet matching constant")
        term = (f"sw_mm_vth0_sky130_fd_pr__{kind}fet_01v8*mismatch_factor*MC_MM_SWITCH"
                "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")
        if term not in sub:
            raise KitError(f"kit: the {kind}fet mismatch term is not the one the equations assume")
        # nfet: delvto scales the drawn spread by a geometry factor; pfet: adds it unscaled
        nfet = re.search(r"delvto = \{swx_vth\*([0-9.*/+()wl]+)\}", sub)
        pfet = re.search(r"delvto = \{\(sw_vth0[^}]*\)\+" + re.escape(term[:40]), sub)
        if kind == "n" and nfet:
            out["geometry"][kind] = nfet.group(1)
        elif kind == "p" and pfet:
            out["geometry"][kind] = "1"
        else:
            raise KitError(f"kit: {kind}fet delvto is not of the form the equations assume")
        out["tox"][kind] = _number(r"toxe = ([0-9.eE+-]+)", sub, f"{kind}fet toxe")
        out["overlap"][kind] = _number(r"cgso = \{([0-9.eE+-]+)/", sub, f"{kind}fet cgso")
    return Kit(**out)


# pfet trim units, one ngspice sweep a size and corner

PFET_UNIT_FORMAT = 1
PFET_UNIT_FILE = "pfet_unit.json"
PFET_UNIT_QUANTITIES = ("qg", "cgso", "cgdo", "cgbo")


class PfetUnit:
    """Gate charge (C) of one pfet trim unit against its node voltage, body at the supply, with
    its line at the supply (on) and at 0 V (off)."""

    def __init__(self, corner, node: np.ndarray, on: np.ndarray, off: np.ndarray):
        self.corner = corner
        self.node, self.on, self.off = node, on, off

    def capacitance(self, on: bool, high: float, low: float) -> float:
        """Average capacitance (F) while the node falls from high to low."""
        if not (-1e-9 <= low < high <= self.corner.vdd + 1e-9):
            raise kit_devices.KitTableError(f"swing {high} V to {low} V is not a fall within "
                                            f"0..{self.corner.vdd} V")
        charge = self.on if on else self.off
        return float((np.interp(high, self.node, charge) - np.interp(low, self.node, charge))
                     / (high - low))


def pfet_unit_deck(w: float, l: float, corner, library: Path) -> tuple[str, list[str]]:
    """The sweep of one pfet unit and the vectors it writes."""
    model = DEVICES["p"]["model"]
    vectors = [kit_devices.vector("xu", "p", q) for q in PFET_UNIT_QUANTITIES]
    sweep = kit_devices.sweep(kit_devices.gate_axis(corner.vdd))
    vdd = kit_devices.number(corner.vdd)
    levels = []
    for state, line in (("on", vdd), ("off", "0")):
        levels += [f"alter VC dc = {line}",
                   f"dc VX 0 {sweep['stop']} {sweep['step']}",
                   f"wrdata {state}.dat {' '.join(vectors)}",
                   "destroy"]
    deck = "\n".join([
        f"* pfet trim unit {w:g}/{l:g} at {corner.process}, {vdd} V, "
        f"{kit_devices.number(corner.temp)} C: gate on the node, source and drain on the line, "
        "body at the supply",
        "",
        "* kit",
        f".lib {library} {corner.process}",
        f".temp {kit_devices.number(corner.temp)}",
        "",
        "* supply, node and line",
        f"VS s 0 {vdd}",
        "VX x 0 0",
        f"VC c 0 {vdd}",
        f"xu c x c s {model} W={kit_devices.number(w)} L={kit_devices.number(l)}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        *levels,
        "quit",
        ".endc",
        "",
        ".end",
        ""])
    return deck, vectors


def pfet_unit_charge(data: dict[str, np.ndarray], node: np.ndarray, line: float,
                     vdd: float) -> np.ndarray:
    """Gate charge of the unit from BSIM4's figures. BSIM4 reports a pfet's gate charge with an
    nfet's sign, so it is negated, and leaves out the overlaps, which are added at the bias."""
    overlap = (data["cgso"] + data["cgdo"]) * (node - line) + data["cgbo"] * (node - vdd)
    return -data["qg"] + overlap


def load_pfet_unit(path: Path, key: dict, corner) -> PfetUnit | None:
    """The cached sweep when its key is this one; a garbled cache is an error."""
    if not path.is_file():
        return None
    node = kit_devices.gate_axis(corner.vdd)
    try:
        stored = json.loads(path.read_text())
        if stored["key"] != key:
            return None
        on, off = (np.array(stored[state], dtype=float) for state in ("on", "off"))
        if on.shape != node.shape or off.shape != node.shape \
                or not np.all(np.isfinite(on) & np.isfinite(off)):
            raise ValueError("the charges do not fit the sweep")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise kit_devices.KitTableError(f"{path}: garbled cache ({error}); delete it to "
                                        "rerun") from None
    return PfetUnit(corner, node, on, off)


@lru_cache(maxsize=32)
def pfet_unit(w: float, l: float, corner, pdk_root: str | None = None) -> PfetUnit:
    """One pfet unit's charge at a corner, from a cached ngspice sweep."""
    size = kit_devices.Size("unit", "p", w, l)
    kit_devices.check_sizes((size,))
    sweep_corner = kit_devices.Corner(corner.process, corner.vdd, corner.temp)
    kit_devices.check_corner(sweep_corner)
    root = kit_devices.kit_root(pdk_root)
    library = kit_devices.kit_library(root)
    deck, vectors = pfet_unit_deck(w, l, corner, library)
    key = {"format": PFET_UNIT_FORMAT, "size": [w, l],
           "corner": [corner.process, corner.vdd, corner.temp], "kit": str(library),
           "deck": hashlib.sha256(deck.encode()).hexdigest()}
    digest = hashlib.sha256(json.dumps(key, sort_keys=True).encode()).hexdigest()
    folder = kit_devices.BUILD / f"pfet_unit_{digest[:16]}"
    path = folder / PFET_UNIT_FILE
    node = kit_devices.gate_axis(corner.vdd)
    cached = load_pfet_unit(path, key, corner)
    if cached is not None:
        return cached

    # Under a lock, as the device tables are
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        cached = load_pfet_unit(path, key, corner)
        if cached is not None:
            return cached
        for stale in folder.glob("*.dat"):
            stale.unlink()
        kit_devices.simulate(folder, deck, 2 * len(node), str(root))
        charges = {}
        for state, line in (("on", corner.vdd), ("off", 0.0)):
            data = kit_devices.read_data(folder / f"{state}.dat", vectors, node)
            values = dict(zip(PFET_UNIT_QUANTITIES, (data[v] for v in vectors)))
            charges[state] = pfet_unit_charge(values, node, line, corner.vdd)
        partial = folder / (PFET_UNIT_FILE + ".partial")
        partial.write_text(json.dumps({"key": key, **{k: v.tolist() for k, v in charges.items()}}))
        partial.replace(path)
    return load_pfet_unit(path, key, corner)


# Devices at a corner

@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float


def block(d) -> TrimmedComparator:
    """The block of a set of sizes, whose rows carry the drawn diffusion of each node."""
    return d if isinstance(d, TrimmedComparator) else TrimmedComparator.of(d)


def unit_kind(d, node: str) -> str:
    """Kind of a node's trim units: nfets on O, and on X as the design says."""
    kind = getattr(d, "unit_kind_x", "n") if node == "x" else "n"
    if kind not in ("n", "p"):
        raise DesignError(f"unit kind {kind!r} on the {node.upper()} nodes is not n or p")
    return kind


def device_sizes(d) -> dict[str, tuple[str, Fet]]:
    """Every device size of the comparator by name, one finger each. pfet units are swept on
    their own (pfet_unit)."""
    units = {f"unit_{node}": ("n", Fet(w, d.unit_l))
             for node, w in (("x", d.unit_w_x), ("o", d.unit_w_o))
             if w and unit_kind(d, node) == "n"}
    return {"pair": ("n", d.pair), **units, **block(d).core()}


@lru_cache(maxsize=16)
def drawn(d) -> tuple:
    """The block's fingers, each with its nets and drawn diffusion."""
    return tuple(block(d).devices())


@lru_cache(maxsize=64)
def _table(sizes: tuple, corner: Corner) -> kit_devices.Table:
    return kit_devices.table(list(sizes), kit_devices.Corner(corner.process, corner.vdd,
                                                             corner.temp))


def geometry(kind: str, fet: Fet) -> str:
    """A library size's name, from its kind and finger."""
    return re.sub(r"\W", "p", f"{kind}_{fet.w:g}_{fet.l:g}")


class View:
    """A design's parts read from a library table, whose sizes are named by geometry."""

    def __init__(self, table: kit_devices.Table, names: dict[str, str]):
        self.table = table
        self.names = names

    def __getattr__(self, attribute):
        return getattr(self.table, attribute)

    def id(self, name: str, *bias) -> float:
        return self.table.id(self.names[name], *bias)

    def gm(self, name: str, *bias) -> float:
        return self.table.gm(self.names[name], *bias)

    def gds(self, name: str, *bias) -> float:
        return self.table.gds(self.names[name], *bias)

    def gmb(self, name: str, *bias) -> float:
        return self.table.gmb(self.names[name], *bias)

    def vth(self, name: str, *bias) -> float:
        return self.table.vth(self.names[name], *bias)

    def unit_capacitance(self, name: str, *bias) -> float:
        return self.table.unit_capacitance(self.names[name], *bias)


# Library size sets in use, each read from one table a corner
LIBRARIES: list[tuple[kit_devices.Size, ...]] = []


@contextlib.contextmanager
def library(designs):
    """Read every design from one table a corner that holds all their sizes, so that a search
    over many designs costs one ngspice run a corner instead of one a design."""
    wanted = {(kind, fet.w, fet.l) for d in designs for kind, fet in device_sizes(d).values()}
    sizes = tuple(kit_devices.Size(geometry(kind, Fet(w, l)), kind, w, l)
                  for kind, w, l in sorted(wanted))
    LIBRARIES.append(sizes)
    try:
        yield sizes
    finally:
        LIBRARIES.remove(sizes)


def devices(d, corner: Corner):
    """The kit's device figures at this corner for every size the design uses: from a library
    that holds them all when one is in use, else from a table of the design's own."""
    parts = device_sizes(d)
    names = {part: geometry(kind, fet) for part, (kind, fet) in parts.items()}
    for sizes in LIBRARIES:
        if set(names.values()) <= {size.name for size in sizes}:
            return View(_table(sizes, corner), names)
    sizes = tuple(kit_devices.Size(name, kind, fet.w, fet.l)
                  for name, (kind, fet) in sorted(parts.items()))
    return _table(sizes, corner)


@lru_cache(maxsize=4096)
def diffusion(d, net: str) -> dict[str, tuple[float, float]]:
    """Drawn junction area (um2) and perimeter (um) on a net, by device kind."""
    out = {"n": [0.0, 0.0], "p": [0.0, 0.0]}
    for dev in drawn(d):
        kind = "n" if "nfet" in dev.model else "p"
        if dev.d == net:
            out[kind][0] += dev.ad
            out[kind][1] += dev.pd
        if dev.s == net:
            out[kind][0] += dev.as_
            out[kind][1] += dev.ps
    return {kind: tuple(v) for kind, v in out.items()}


def gates_on(d, net: str) -> list[tuple[str, Fet]]:
    """(kind, size of all fingers) of each device group whose gate is on a net, trim units
    left out."""
    groups: dict[tuple, int] = {}
    for dev in drawn(d):
        if dev.g == net and not dev.name.startswith("CAP"):
            key = ("n" if "nfet" in dev.model else "p", dev.w, dev.l)
            groups[key] = groups.get(key, 0) + 1
    return [(kind, Fet(w, l, n)) for (kind, w, l), n in groups.items()]


# Capacitances, in F, each averaged over the swing the node makes before the decision

def overlap(kit: Kit, kind: str, fet: Fet) -> float:
    return kit.overlap[kind] * fet.w * 1e-6 * fet.fingers


def gate(kit: Kit, kind: str, fet: Fet, on: bool = True) -> float:
    """Gate of all fingers: the channel while inverted, both overlaps always."""
    return (channel(kit, kind, fet) if on else 0.0) + 2 * overlap(kit, kind, fet)


def junction(d, corner: Corner, net: str, v_high: float, v_low: float) -> float:
    """Drawn drain and source junctions on a net, averaged while it falls from v_high to
    v_low. An n+ junction's reverse bias is the node voltage, a p+ one's the supply minus it."""
    table = devices(d, corner)
    total = 0.0
    for kind, (area, perimeter) in diffusion(d, net).items():
        if not area:
            continue
        if kind == "n":
            per_area, per_edge = table.junction_capacitance("n", v_high, v_low)
        else:
            per_area, per_edge = table.junction_capacitance("p", corner.vdd - v_low,
                                                            corner.vdd - v_high)
        total += per_area * area + per_edge * perimeter
    return total


def has_units(d, node: str) -> bool:
    return bool(d.unit_w_x if node == "x" else d.unit_w_o)


def unit_capacitance(d, corner: Corner, node: str, on: bool, high: float, low: float) -> float:
    """Capacitance (F) of one trim unit of a node, on or off, averaged while the node falls from
    high to low. An nfet unit is on with its line at 0 V, a pfet unit with its line at the
    supply, so that a pfet unit only inverts once the node is a threshold below the supply."""
    if unit_kind(d, node) == "n":
        line = 0.0 if on else corner.vdd
        return devices(d, corner).unit_capacitance(f"unit_{node}", line, high, low)
    return pfet_unit(d.unit_w_x, d.unit_l, corner).capacitance(on, high, low)


def units_on(d, node: str, code: int, low_bits: int | None = None) -> int:
    """Trim units that a code turns on at one node of its side. With low_bits j, bits below j
    carry X units only and bits j and up O units only; with None, the design's own split."""
    code = abs(code)
    if not has_units(d, node):
        return 0
    if low_bits is None:
        low_bits = getattr(d, "low_bits_on_x", 0) or None
    if low_bits is None:
        return code
    low = code % 2 ** low_bits
    return low if node == "x" else code - low


def unit_on(kit: Kit, d, corner: Corner, node: str, low_bits: int | None = None) -> float:
    """Added capacitance of one trim unit turned on, over the node's swing to the decision."""
    return added(kit, d, corner, node, corner.vdd,
                 swings(kit, d, corner, low_bits)[f"{node}_decision"])


def node_capacitance(kit: Kit, d, corner: Corner, node: str, low: float | None = None,
                     low_bits: int | None = None) -> float:
    """X (input-pair drain) or O (latch output) node of one side at code 0, every trim unit
    off, averaged from the supply down to `low` (default the node's voltage at decision)."""
    high = corner.vdd
    if low is None:
        low = swings(kit, d, corner, low_bits)[f"{node}_decision"]
    net = "xp" if node == "x" else "op"
    units = 0.0
    count = units_on(d, node, 2 ** d.bits - 1, low_bits)
    if count:
        units = count * unit_capacitance(d, corner, node, False, high, low)
    fixed = junction(d, corner, net, high, low) + overlap(kit, "p", d.reset)
    if node == "x":
        # pair drains face a steady gate, latch nfet sources a moving one
        return fixed + overlap(kit, "n", d.pair) + overlap(kit, "n", d.latch_n) + units

    # O gates: the nfets on it conduct, the pfets are off until the decision
    gates = sum(gate(kit, kind, fet, on=(kind == "n")) for kind, fet in gates_on(d, net))
    drains = overlap(kit, "n", d.latch_n) + overlap(kit, "p", d.latch_p)
    return fixed + gates + drains + units


# Operating points

def solve(function, low: float, high: float, what: str) -> float:
    if function(low) * function(high) > 0:
        raise ValueError(f"no {what} between {low:.3f} and {high:.3f} V")
    return brentq(function, low, high, xtol=1e-6)


@lru_cache(maxsize=256)
def pair_point(d, corner: Corner, drain: float | None = None) -> dict:
    """Input pair and tail at vd = 0 with both drains at `drain` (default the supply):
    tail node, current and gm of one side, and the pair's threshold with body effect."""
    table = devices(d, corner)
    drain = corner.vdd if drain is None else drain
    side = d.pair.fingers

    def balance(vs: float) -> float:
        pair = 2 * side * table.id("pair", VCM - vs, drain - vs, vs)
        return pair - d.tail.fingers * table.id("tail", corner.vdd, vs, 0.0)

    high = min(VCM, drain - table.vds[0]) - 1e-3
    if high <= table.vds[0]:
        raise ValueError(f"drains at {drain:.3f} V leave no room for the tail node")
    vs = solve(balance, table.vds[0], high, "tail node voltage")
    vgs, vds = VCM - vs, drain - vs
    return {"tail": vs, "current": side * table.id("pair", vgs, vds, vs),
            "gm": side * table.gm("pair", vgs, vds, vs), "vth": table.vth("pair", vs)}


def swings(kit: Kit, d, corner: Corner, low_bits: int | None = None) -> dict:
    """Node voltages that close each phase: X where the latch nfets start to conduct, O where
    the latch pfets do, and X when the latch nfets carry the pair's current with O there."""
    return _swings(d, corner, low_bits)


@lru_cache(maxsize=256)
def _swings(d, corner: Corner, low_bits: int | None = None) -> dict:
    table = devices(d, corner)
    vdd = corner.vdd
    kit = read_kit()

    # thresholds at the drain voltage each device sees then, which moves them by DIBL
    vth_p = solve(lambda v: v - table.vth("latch_p", 0.0, v), table.vds[2], vdd, "latch pfet vth")
    o_decision = vdd - vth_p
    x_on = solve(lambda x: vdd - x - table.vth("latch_n", x, max(vdd - x, table.vds[2])),
                 0.0, table.vsb[-1], "X where the latch nfets turn on")

    # While O and X fall together, the side current divides between them as their capacitances
    c_x = node_capacitance(kit, d, corner, "x", x_on, low_bits)
    c_o = node_capacitance(kit, d, corner, "o", o_decision, low_bits)
    carried = pair_point(d, corner)["current"] * c_o / (c_o + c_x)

    def balance(x: float) -> float:
        v = o_decision - x
        return d.latch_n.fingers * table.id("latch_n", v, v, x) - carried

    # A slow latch nfet cannot carry it even with X at ground, and X then falls all the way
    if balance(0.0) < 0:
        x_decision = 0.0
    else:
        x_decision = solve(balance, 0.0, min(o_decision - table.vds[0], table.vsb[-1]),
                           "X at the decision")
    return {"x_on": x_on, "x_decision": x_decision, "o_decision": o_decision,
            "dvx": vdd - x_decision, "dvo": vdd - o_decision}


# Trim

def id_over_gm(d, corner: Corner, low_bits: int | None = None) -> float:
    """Id/gm (V) of one pair side, with its drains halfway down their swing."""
    x = swings(read_kit(), d, corner, low_bits)
    point = pair_point(d, corner, round((corner.vdd + x["x_decision"]) / 2, 4))
    return point["current"] / point["gm"]


def trim_terms(kit, d, corner) -> tuple[float, float]:
    """(charge a unit pair adds, charge a side removes before the decision), in C."""
    s = swings(kit, d, corner)
    added = unit_on(kit, d, corner, "x") * s["dvx"] + unit_on(kit, d, corner, "o") * s["dvo"]
    removed = (node_capacitance(kit, d, corner, "x") * s["dvx"]
               + node_capacitance(kit, d, corner, "o") * s["dvo"])
    return added, removed


def trim_step(kit, d, corner, code: int = 0) -> float:
    """Threshold change (V) of one LSB at `code`:
    (Id/gm) dC (dVx + dVo) / (Cx dVx + Co dVo), the loaded side carrying |code| units."""
    added, removed = trim_terms(kit, d, corner)
    return id_over_gm(d, corner) * added / (removed + abs(code) * added)


def trim_range(kit, d, corner) -> float:
    """Threshold (V) at the top code: the steps of the law above summed, a logarithm."""
    added, removed = trim_terms(kit, d, corner)
    return id_over_gm(d, corner) * math.log(1 + (2 ** d.bits - 1) * added / removed)


# Decision time, phase by phase

def latch_gm(d, corner: Corner, o: float, x: float) -> tuple[float, float]:
    """Effective gm (S) of the latch's nfets and pfets of one side with O at o and X at x. The
    nfets' sources sit on X, which only the input pair's drain conductance holds, so their
    gm is degenerated by it."""
    table = devices(d, corner)
    x = max(x, table.vds[2])
    gm_n = d.latch_n.fingers * table.gm("latch_n", o - x, o - x, x)
    try:
        vs = pair_point(d, corner, x)["tail"]
    except ValueError:
        # X too low for the table to place the tail between it and ground
        vs = 0.0
    held = d.pair.fingers * table.gds("pair", VCM - vs, max(x - vs, table.vds[0]), vs)
    gm_p = d.latch_p.fingers * table.gm("latch_p", corner.vdd - o, corner.vdd - o, 0.0)
    return gm_n / (1 + gm_n / held), gm_p


def set_capacitance(kit, d, corner) -> float:
    """Buffer output setp: the SR latch gates on it and the buffer drains."""
    vdd = corner.vdd
    gates = sum(gate(kit, kind, fet) for kind, fet in gates_on(d, "setp"))
    return gates + junction(d, corner, "setp", vdd, 0.0)


def output_capacitance(kit, d, corner) -> float:
    """OUTP: the load, the other NOR gate's inputs and the NOR drains."""
    vdd = corner.vdd
    gates = sum(gate(kit, kind, fet) for kind, fet in gates_on(d, "OUTP"))
    return LOAD + gates + junction(d, corner, "OUTP", vdd, 0.0)


def drive(d, corner: Corner, name: str) -> float:
    """Mean current (A) of a fully driven device while its output moves through the first
    half of the supply: the mean of its saturated and its half-supply current."""
    table = devices(d, corner)
    vdd = corner.vdd
    fet = getattr(d, name)
    return fet.fingers * (table.id(name, vdd, vdd, 0.0) + table.id(name, vdd, vdd / 2, 0.0)) / 2


def phases(kit, d, corner, code: int = 0) -> dict:
    """Times (s) of the decision at 1 mV beyond the threshold. X slews from its clock-edge
    kick until the latch nfets conduct, O falls in common mode with X until the latch pfets
    conduct, the O difference regenerates to half supply, and the SR latch's outputs follow
    (one NOR falling, the other rising through two pfets in series). The buffer switches
    while O regenerates. At a trim code each side carries half its units on."""
    s = swings(kit, d, corner)
    vdd = corner.vdd
    start = pair_point(d, corner)
    middle = pair_point(d, corner, round((vdd + s["x_on"]) / 2, 4))
    loaded = abs(code) / 2
    c_x = node_capacitance(kit, d, corner, "x") + loaded * unit_on(kit, d, corner, "x")
    c_o = node_capacitance(kit, d, corner, "o") + loaded * unit_on(kit, d, corner, "o")

    # The clock edge lifts X through the reset switch's overlap before the tail conducts
    kick = overlap(kit, "p", d.reset) * vdd / c_x
    edge = SETTINGS["t_edge"] * 1e-12 / 2
    x_slew = edge + c_x * (vdd + kick - s["x_on"]) / middle["current"]
    o_common = (c_o * s["dvo"] + c_x * (s["x_on"] - s["x_decision"])) / start["current"]

    # The difference the pair has integrated over both phases, on the O nodes
    difference = start["gm"] * OVERDRIVE * (x_slew - edge + o_common) / c_o
    gm_n, gm_p = latch_gm(d, corner, (s["o_decision"] + vdd / 2) / 2, s["x_decision"] / 2)
    tau = c_o / (gm_n + gm_p)
    regeneration = tau * math.log(vdd / 2 / difference)

    out = output_capacitance(kit, d, corner)
    falling = out * vdd / 2 / drive(d, corner, "nor_n")
    rising = out * vdd / 2 / (drive(d, corner, "nor_p") / 2)
    return {"x_slew": x_slew, "o_common": o_common, "regeneration": regeneration,
            "output": falling + rising, "tau": tau, "start": difference,
            "gain": start["gm"] * (x_slew - edge) / c_x}


def decision_time(kit, d, corner, code: int = 0) -> float:
    """CLK to the later output at 1 mV overdrive (s), the sum of the four phases."""
    p = phases(kit, d, corner, code)
    return p["x_slew"] + p["o_common"] + p["regeneration"] + p["output"]


# Noise and offset

def noise_rms(kit, d, corner) -> dict:
    """Input-referred noise (V rms): reset kT/C on XP, XN, OP and ON, each node difference
    met by the signal the X slew has built, and the pair's channel noise over the slew."""
    kelvin = corner.temp + 273.15
    p = phases(kit, d, corner)
    c_x = node_capacitance(kit, d, corner, "x")
    c_o = node_capacitance(kit, d, corner, "o")
    ktc = math.sqrt(2 * BOLTZMANN * kelvin * (1 / c_x + 1 / c_o)) / p["gain"]
    gm = pair_point(d, corner)["gm"]
    channel = math.sqrt(4 * BOLTZMANN * kelvin * NOISE_GAMMA / (gm * p["x_slew"]))
    return {"ktc": ktc, "channel": channel, "total": math.hypot(ktc, channel)}


def offset_sigma(kit, d, corner) -> dict:
    """Untrimmed offset sigma (V): the input pair, the latch nfets through the slew's gain and
    the latch pfets through the gain at the decision."""
    p = phases(kit, d, corner)
    late = p["start"] / OVERDRIVE
    pair = math.sqrt(2) * kit.sigma_vth("n", d.pair)
    latch_n = math.sqrt(2) * kit.sigma_vth("n", d.latch_n) / p["gain"]
    latch_p = math.sqrt(2) * kit.sigma_vth("p", d.latch_p) / late
    return {"pair": pair, "latch_n": latch_n, "latch_p": latch_p,
            "total": math.sqrt(pair ** 2 + latch_n ** 2 + latch_p ** 2)}


# Energy a decision, C V^2 of each part

def added(kit, d, corner: Corner, node: str, high: float, low: float) -> float:
    """Capacitance (F) one trim unit adds when on, averaged while its node falls high to low."""
    if not has_units(d, node):
        return 0.0
    return (unit_capacitance(d, corner, node, True, high, low)
            - unit_capacitance(d, corner, node, False, high, low))


def channel(kit, kind: str, fet: Fet) -> float:
    """Channel capacitance (F) of all fingers, overlaps left out."""
    return kit.cox(kind) * fet.w * fet.l * fet.fingers


def tail_at_reset(kit, d, corner: Corner) -> float:
    """Tail node (V) at the end of reset. The pair lifts it from ground, more and more slowly
    as its gates' overdrive falls into weak inversion, for the half clock period that reset
    lasts: the tail where the time to charge its capacitance, summed in 5 mV slices, runs out."""
    table = devices(d, corner)
    reset = SETTINGS["t_high"] * 1e-9
    capacitance = junction(d, corner, "tail", VCM / 2, 0.0) + 2 * overlap(kit, "n", d.pair)
    elapsed, vs = 0.0, 0.0
    while vs < VCM - 0.005:
        current = 2 * d.pair.fingers * table.id("pair", VCM - vs - 0.0025,
                                                  corner.vdd - vs - 0.0025, vs + 0.0025)
        elapsed += capacitance * 0.005 / current
        if elapsed > reset:
            break
        vs += 0.005
    return vs


def energy_parts(kit, d, corner, code: int = 0, wiring: dict | None = None,
                 low_bits: int | None = None) -> dict:
    """Energy (J) a decision by part while the outputs toggle every cycle. Both X nodes fall to
    ground, one O node does and the other dips to its decision value, which the latch pfets
    restore, one set line and one output rise, and the bench's driver charges CLK. A channel
    that is full at the end of evaluation and empty after reset hands its charge to the reset
    supply in every decision: the input pair's, whose gates sit at the common mode while X and
    the tail fall, and the winning latch nfets', whose gate stays at the supply. `wiring` adds
    extracted capacitance (F) by net. `low_bits` places the units as units_on does."""
    vdd = corner.vdd
    wiring = wiring or {}
    s = swings(kit, d, corner, low_bits)
    table = devices(d, corner)
    codes = {"p": max(code, 0), "n": max(-code, 0)}

    def units(net: str) -> int:
        return units_on(d, net[0], codes[net[1]], low_bits)

    def wired(*nets: str) -> float:
        return sum(wiring.get(net, 0.0) for net in nets) / len(nets)

    def full(net: str) -> float:
        node = net[0]
        return (node_capacitance(kit, d, corner, node, 0.0, low_bits) + wired(net)
                + units(net) * added(kit, d, corner, node, vdd, 0.0))

    def dipping(net: str) -> float:
        return (node_capacitance(kit, d, corner, "o", low_bits=low_bits) + wired(net)
                + units(net) * added(kit, d, corner, "o", vdd, s["o_decision"]))

    # The tail is shared, half of it a side
    tail_reset = tail_at_reset(kit, d, corner)
    tail = junction(d, corner, "tail", tail_reset, 0.0) + 2 * overlap(kit, "n", d.pair) \
        + wired("tail")
    pair = channel(kit, "n", d.pair) * (VCM - pair_point(d, corner)["vth"])
    latch = channel(kit, "n", d.latch_n) * (vdd - table.vth("latch_n", 0.0))

    set_line = set_capacitance(kit, d, corner) + wired("setp", "setn")
    output = output_capacitance(kit, d, corner) - LOAD + wired("OUTP", "OUTN")
    parts = {net: (full(net) * vdd + tail * tail_reset / 2 + pair) * vdd for net in ("xp", "xn")}
    parts.update({net: (full(net) * vdd + latch) * vdd / 2 for net in ("op", "on")})
    parts.update(latch=(dipping("op") + dipping("on")) / 2 * s["dvo"] * vdd,
                 output=(set_line + output) * vdd ** 2, load=LOAD * vdd ** 2,
                 driver=0.0, complement=complement_leakage(d, corner, code), other=0.0,
                 clock=(clock_capacitance(kit, d, corner) + wired("CLK")) * vdd ** 2)
    parts["total"] = sum(parts.values())
    return parts


def complement_leakage(d, corner: Corner, code: int = 0) -> float:
    """Energy (J) that the complement inverters draw in a decision. Their lines stand while the
    code does, so they only leak: an on bit's nfet and an off bit's pfet, each with the supply
    across it, for a clock period. The channel charge that pfet units take from an on line in
    evaluation goes back to the supply in reset, and draws nothing net."""
    rows = block(d).complement_rows("p")
    if not rows:
        return 0.0
    table = devices(d, corner)
    vdd = corner.vdd
    leak = {kind: table.id(f"driver_{kind}", 0.0, vdd, 0.0) for kind in "np"}
    current = 0.0
    for side_code in (max(code, 0), max(-code, 0)):
        for k in range(len(rows["n"])):
            off = "n" if side_code >> k & 1 else "p"
            current += block(d).driver_fingers(k) * leak[off]
    return current * vdd * 2 * SETTINGS["t_high"] * 1e-9


def array_energy(kit, d, corner: Corner, code: int = 0) -> dict:
    """The trim units' share (J) of energy_parts' node terms, the design's own placement and no
    wiring: every unit as if off ("off"), and what the units that the code turns on add
    ("on")."""
    vdd = corner.vdd
    s = swings(kit, d, corner)
    top = 2 ** d.bits - 1
    out = {"on": 0.0, "off": 0.0}
    for side_code in (max(code, 0), max(-code, 0)):
        # X falls by the supply in every decision, each O node in every other one
        for node, share in (("x", 1.0), ("o", 0.5)):
            if not has_units(d, node):
                continue
            lit = units_on(d, node, side_code)
            out["off"] += (units_on(d, node, top) * share * vdd ** 2
                           * unit_capacitance(d, corner, node, False, vdd, 0.0))
            out["on"] += lit * share * vdd ** 2 * added(kit, d, corner, node, vdd, 0.0)

        # the losing O node's dip, each side in every other decision
        lit = units_on(d, "o", side_code)
        out["off"] += (units_on(d, "o", top) * s["dvo"] * vdd / 2
                       * unit_capacitance(d, corner, "o", False, vdd, s["o_decision"]))
        out["on"] += lit * s["dvo"] * vdd / 2 * added(kit, d, corner, "o", vdd, s["o_decision"])
    return out


def energy_by_part(kit, d, corner: Corner, code: int = 0) -> dict:
    """Energy (J) a decision grouped as the sizing report gives it: the units that the code turns
    on, every unit as if off, the rest of the node terms, the clock, the output stage with its
    loads, and the complement inverters."""
    parts = energy_parts(kit, d, corner, code)
    arrays = array_energy(kit, d, corner, code)
    nodes = sum(parts[net] for net in ("xp", "xn", "op", "on", "latch"))
    return {"arrays_on": arrays["on"], "arrays_off": arrays["off"],
            "nodes": nodes - arrays["on"] - arrays["off"], "clock": parts["clock"],
            "outputs": parts["output"] + parts["load"], "complement": parts["complement"],
            "other": parts["driver"] + parts["other"], "total": parts["total"]}


def clock_capacitance(kit, d, corner) -> float:
    """CLK: tail and reset gates, and the overlaps of the bench driver, whose drains the bench
    writes without diffusion."""
    gates = sum(gate(kit, kind, fet) for kind, fet in gates_on(d, "CLK"))
    driver = (overlap(kit, "n", Fet(SETTINGS["clock_wn"], 0.15))
              + overlap(kit, "p", Fet(SETTINGS["clock_wp"], 0.15)))
    return gates + driver


# Drift

def sensitivity_swing(kit, d) -> float:
    """Largest relative change of the trim step over the drift box at tt."""
    nominal = trim_step(kit, d, Corner("tt", 1.8, 27))
    return max(abs(trim_step(kit, d, Corner("tt", vdd, temp)) / nominal - 1)
               for vdd, temp in DRIFT_BOX)


def largest_of(samples: int, probability: float = 0.9) -> float:
    """|z| that the largest of `samples` normal draws stays under with this probability."""
    return norm.ppf((1 + probability ** (1 / samples)) / 2)


def drift_bound(kit, d) -> float:
    """Untrimmed sigma (V) at which the 20-sample drift row holds with 90 % probability:
    drift ~ |trim shift| x max|dS/S|, the trim shift being the sample's offset."""
    return DRIFT_LIMIT / (largest_of(DRIFT_SAMPLES) * sensitivity_swing(kit, d))


# Tables

def figures(d=None, pdk_root: str | None = None) -> dict:
    """Hand figures at every gate corner, in mV, ns, fF and fJ."""
    d = d or COMPARATOR
    kit = read_kit(pdk_root)
    top = 2 ** d.bits - 1
    out = {}
    for name, (process, vdd, temp) in CORNERS.items():
        corner = Corner(process, vdd, temp)
        point = pair_point(d, corner)
        s = swings(kit, d, corner)
        p = phases(kit, d, corner)
        noise = noise_rms(kit, d, corner)
        out[name] = {
            "vth_pair_mv": point["vth"] * 1e3,
            "tail_mv": point["tail"] * 1e3,
            "current_ua": point["current"] * 1e6,
            "id_over_gm_mv": id_over_gm(d, corner) * 1e3,
            "dvx_mv": s["dvx"] * 1e3,
            "dvo_mv": s["dvo"] * 1e3,
            "c_x_ff": node_capacitance(kit, d, corner, "x") * 1e15,
            "c_o_ff": node_capacitance(kit, d, corner, "o") * 1e15,
            "c_x_window_ff": node_capacitance(kit, d, corner, "x", s["x_on"]) * 1e15,
            "c_o_window_ff": node_capacitance(kit, d, corner, "o", s["o_decision"]) * 1e15,
            "unit_x_ff": unit_on(kit, d, corner, "x") * 1e15,
            "unit_o_ff": unit_on(kit, d, corner, "o") * 1e15,
            "lsb_mv": trim_step(kit, d, corner) * 1e3,
            "step_top_mv": trim_step(kit, d, corner, top) * 1e3,
            "range_mv": trim_range(kit, d, corner) * 1e3,
            "x_slew_ps": p["x_slew"] * 1e12,
            "o_common_ps": p["o_common"] * 1e12,
            "regeneration_ps": p["regeneration"] * 1e12,
            "output_ps": p["output"] * 1e12,
            "tau_ps": p["tau"] * 1e12,
            "decision_ns": decision_time(kit, d, corner, top) * 1e9,
            "energy_fj": energy_parts(kit, d, corner, top)["total"] * 1e15,
            "noise_mv": noise["total"] * 1e3,
            "ktc_mv": noise["ktc"] * 1e3,
            "offset_mv": offset_sigma(kit, d, corner)["total"] * 1e3,
        }
    return out


def summary(d=None, pdk_root: str | None = None) -> dict:
    """Corner-independent hand figures: LSB spread, doubled-LSB margin, drift."""
    d = d or COMPARATOR
    kit = read_kit(pdk_root)
    per_corner = figures(d, pdk_root)
    lsb = {name: f["lsb_mv"] for name, f in per_corner.items()}
    strongest = max(lsb, key=lsb.get)
    sigma = offset_sigma(kit, d, Corner("tt", 1.8, 27))
    return {
        "strongest": strongest,
        "lsb_strongest_mv": lsb[strongest],
        "doubled_lsb_mv": 2 * lsb[strongest],
        "lsb_spread": max(lsb.values()) / min(lsb.values()),
        "sensitivity_swing": sensitivity_swing(kit, d),
        "drift_bound_mv": drift_bound(kit, d) * 1e3,
        "offset_mv": {k: v * 1e3 for k, v in sigma.items()},
        "predicted_drift_mv": largest_of(DRIFT_SAMPLES) * sigma["total"]
        * sensitivity_swing(kit, d) * 1e3,
    }


# Seven-bit designs at a few points of the grid

# Where the four-array schematic had its largest LSB (sf and ff, hot, high supply) and its least
# range (fs and ss, cold, low supply), with tt
SEVEN_BIT_POINTS = tuple(grid.point(*p) for p in (("tt", 1.8, 27), ("sf", 1.98, 125),
                                                  ("ff", 1.98, 125), ("fs", 1.62, -40),
                                                  ("ss", 1.62, -40)))
ENERGY_POINT = Corner("tt", 1.8, 27)
DELAY_POINT = Corner("ss", 1.62, 125)

# The candidates' screen: every point 5 % inside the trim_step and trim_range rows
STEP_LIMIT_MV = grid.STEP_LIMIT
RANGE_LIMIT_MV = grid.RANGE_LIMIT


def corner_of(point) -> Corner:
    return Corner(point.process, point.vdd, point.temp)


def threshold(kit, d, corner: Corner, code: int) -> float:
    """Threshold (V) of a code against code 0: trim_step's law summed, a logarithm."""
    added_charge, removed = trim_terms(kit, d, corner)
    return id_over_gm(d, corner) * math.log(1 + abs(code) * added_charge / removed)


def point_figures(kit, d, corner: Corner) -> dict:
    """Steps (mV) at one point: the LSB, the step into the top code and its ratio to the LSB
    (the compression), every carry 2^k - 1 to 2^k, the largest step, and the range."""
    top = 2 ** d.bits - 1
    levels = {code: threshold(kit, d, corner, code)
              for code in {0, 1, top - 1, top} | {2 ** k - c for k in range(1, d.bits)
                                                   for c in (0, 1)}}
    lsb = levels[1] - levels[0]
    step_top = levels[top] - levels[top - 1]
    carries = {f"{2 ** k - 1}_{2 ** k}": (levels[2 ** k] - levels[2 ** k - 1]) * 1e3
               for k in range(1, d.bits)}
    return {"lsb_mv": lsb * 1e3, "step_top_mv": step_top * 1e3, "compression": step_top / lsb,
            "carries_mv": carries, "step_max_mv": max([lsb * 1e3, *carries.values()]),
            "range_mv": levels[top] * 1e3}


def floor_verdict(per_point: dict) -> dict:
    """Whether a design's figures over its points hold the floor's two rows, the largest step at
    most STEP_LIMIT_MV and the least range at least RANGE_LIMIT_MV, with the point that sets
    each. A point without both figures as numbers fails."""
    if not per_point:
        raise ValueError("no points to judge")
    for name, figures in per_point.items():
        for key in ("step_max_mv", "range_mv"):
            value = figures.get(key) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ValueError(f"{name}: {key} = {value!r} is not a number")
    step_point = max(per_point, key=lambda name: per_point[name]["step_max_mv"])
    range_point = min(per_point, key=lambda name: per_point[name]["range_mv"])
    step = per_point[step_point]["step_max_mv"]
    span = per_point[range_point]["range_mv"]
    return {"holds": step <= STEP_LIMIT_MV and span >= RANGE_LIMIT_MV,
            "step_point": step_point, "step_max_mv": step,
            "range_point": range_point, "range_mv": span}


def seven_bit_figures(d, points=SEVEN_BIT_POINTS, pdk_root: str | None = None) -> dict:
    """Hand figures of a design of any bits over the points, in mV, fJ and ns: the steps at each
    point, the strongest and weakest LSB, the least range, the energy at tt and the top code by
    part, and the delay at ss_hot at the slower of codes 0 and top."""
    block(d).validate()
    if not points:
        raise ValueError("no points given")
    kit = read_kit(pdk_root)
    top = 2 ** d.bits - 1
    per_point = {p.name: point_figures(kit, d, corner_of(p)) for p in points}
    verdict = floor_verdict(per_point)
    strongest = max(per_point, key=lambda name: per_point[name]["lsb_mv"])
    weakest = min(per_point, key=lambda name: per_point[name]["lsb_mv"])

    energy = energy_by_part(kit, d, ENERGY_POINT, top)
    delays = {code: decision_time(kit, d, DELAY_POINT, code) for code in (0, top)}
    slowest = max(delays, key=delays.get)
    return {
        "bits": d.bits,
        "unit_kind_x": unit_kind(d, "x"),
        "points": per_point,
        "lsb_strongest": {"point": strongest, "mv": per_point[strongest]["lsb_mv"],
                          "compression": per_point[strongest]["compression"]},
        "lsb_weakest": {"point": weakest, "mv": per_point[weakest]["lsb_mv"]},
        "step_largest": {"point": verdict["step_point"], "mv": verdict["step_max_mv"]},
        "range_least": {"point": verdict["range_point"], "mv": verdict["range_mv"]},
        "holds_screen": verdict["holds"],
        "energy_fj": {part: value * 1e15 for part, value in energy.items()},
        "arrays_share": (energy["arrays_on"] + energy["arrays_off"]) / energy["total"],
        "delay_ns": delays[slowest] * 1e9,
        "delay_code": slowest,
    }


# The floor: the lightest design of a search that holds the screen's two rows

# Units at the kit's least size, the logic at its least, and the parts that load the nodes and
# the clock each from its lightest drawn size up
UNIT_LEAST = (DEVICES["n"]["w_min"], DEVICES["n"]["l_min"])
FLOOR_LOGIC = {"reset": Fet(0.42, 0.15), "buffer_n": Fet(0.42, 0.15),
               "buffer_p": Fet(0.84, 0.15), "nor_n": Fet(0.42, 0.15), "nor_p": Fet(0.84, 0.15)}
FLOOR_PAIR = tuple(Fet(w, l, f) for w in (1.0, 2.0) for l in (0.15, 0.3) for f in (4, 8))
FLOOR_TAIL = (Fet(0.42, 0.15, 1), Fet(1.0, 0.15, 1), Fet(1.5, 0.15, 1), Fet(1.5, 0.15, 2),
              Fet(1.5, 0.15, 3))
FLOOR_LATCH_N = (Fet(0.42, 0.15, 1), Fet(0.42, 0.15, 2), Fet(0.7, 0.15, 2), Fet(1.0, 0.15, 2))
FLOOR_LATCH_P = (Fet(0.42, 0.15, 1), Fet(0.42, 0.15, 2), Fet(0.5, 0.15, 2), Fet(1.0, 0.15, 2))
FLOOR_PARTS = ("pair", "tail", "latch_n", "latch_p", *FLOOR_LOGIC)


def floor_designs(base) -> list:
    """The search: both unit kinds on X, and every mix of the pair, tail and latch sizes."""
    w, l = UNIT_LEAST
    return [dataclasses.replace(base, unit_w_x=w, unit_w_o=w, unit_l=l, unit_kind_x=kind,
                                pair=pair, tail=tail, latch_n=latch_n, latch_p=latch_p,
                                **FLOOR_LOGIC)
            for kind in ("n", "p") for pair in FLOOR_PAIR for tail in FLOOR_TAIL
            for latch_n in FLOOR_LATCH_N for latch_p in FLOOR_LATCH_P]


def ranked(kit, designs) -> tuple[list, int]:
    """The designs by energy at tt and the top code, lightest first, and the count of those
    whose operating point the equations cannot place."""
    out, unplaced = [], 0
    for index, d in enumerate(designs):
        block(d).validate()
        try:
            energy = energy_parts(kit, d, ENERGY_POINT, 2 ** d.bits - 1)["total"]
        except (ValueError, kit_devices.KitTableError):
            unplaced += 1
            continue
        out.append((energy, index, d))
    out.sort(key=lambda item: item[:2])
    return out, unplaced


def lightest(kit, by_energy: list, points=SEVEN_BIT_POINTS,
             delay_limit_ns: float | None = None) -> dict:
    """The first of the ranked designs that holds floor_verdict over the points, and with a
    delay limit its delay at ss_hot too. A design that the equations cannot place at some
    point is passed over, and counted."""
    unplaced = 0
    for tried, (energy, index, d) in enumerate(by_energy, 1):
        try:
            per_point = {p.name: point_figures(kit, d, corner_of(p)) for p in points}
        except (ValueError, kit_devices.KitTableError):
            unplaced += 1
            continue
        verdict = floor_verdict(per_point)
        if not verdict["holds"]:
            continue
        delay = None
        if delay_limit_ns is not None:
            top = 2 ** d.bits - 1
            delay = max(decision_time(kit, d, DELAY_POINT, code) for code in (0, top)) * 1e9
            if delay > delay_limit_ns:
                continue
        return {"design": d, "index": index, "energy": energy, "verdict": verdict,
                "delay_ns": delay, "tried": tried, "unplaced": unplaced}
    raise ValueError(f"none of {len(by_energy)} designs holds the floor's rows")


def floor_figures(base, points=SEVEN_BIT_POINTS, delay_limits=(None,), kinds=("n", "p"),
                  pdk_root: str | None = None) -> list[dict]:
    """The floor of the search about a design for each delay limit (ns, None for none) and each
    kind of X unit, with its energy by part, the arrays' share and the parts it changes."""
    kit = read_kit(pdk_root)
    designs = floor_designs(base)
    out = []
    with library(designs):
        by_energy, unplaced = ranked(kit, designs)
        for limit in delay_limits:
            for kind in kinds:
                searched = [item for item in by_energy if unit_kind(item[2], "x") == kind]
                found = lightest(kit, searched, points, limit)
                d = found["design"]
                figures = seven_bit_figures(d, points, pdk_root)
                changed = {part: dataclasses.asdict(getattr(d, part)) for part in FLOOR_PARTS
                           if getattr(d, part) != getattr(base, part)}
                out.append({
                    "delay_limit_ns": limit,
                    "unit_kind_x": kind,
                    "energy_fj": figures["energy_fj"],
                    "arrays_share": figures["arrays_share"],
                    "unit_um": [d.unit_w_x, d.unit_l],
                    "unit_least_um": list(UNIT_LEAST),
                    "changed_from_base": changed,
                    "step_largest": figures["step_largest"],
                    "range_least": figures["range_least"],
                    "lsb_weakest": figures["lsb_weakest"],
                    "delay_ns": figures["delay_ns"],
                    "step_limit_mv": STEP_LIMIT_MV,
                    "range_limit_mv": RANGE_LIMIT_MV,
                    "searched": len(searched), "tried": found["tried"],
                    "unplaced": unplaced + found["unplaced"],
                    "points": figures["points"],
                })
    return out


# What pfet units on X cost in area and wiring, estimated on the drawn nfet cell

def wiring_coefficients(pdk_root: str | None = None) -> dict:
    """Capacitance to the substrate of met2 and met3 by area (F/um2) and by edge (F/um), the
    nominal values of the kit's Magic extraction rules (the first of each)."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    text = _read(Path(root) / "sky130A/libs.tech/magic/sky130A.tech")
    out = {}
    for layer in ("m2", "m3"):
        metal = f"metal{layer[1]}"
        for rule_name in ("areacap", "perimeter"):
            out[f"{layer}_{rule_name}"] = 1e-18 * _number(
                rf"(?m)^\s*default{rule_name}\s+all{layer}\s+{metal}\s+([0-9.]+)", text,
                f"Magic's default{rule_name} of {metal}")
    return out


def pfet_x_cost(d, corner: Corner = ENERGY_POINT, pdk_root: str | None = None) -> dict:
    """Area (um2) that pfet X arrays add to the cell, and the load of the lines they add (F).

    The estimate starts from the drawn cell with nfet X units. Each side's X array then moves
    out of the bank's p+ ring into an n-well of its own, with an n+ ring and a channel for its
    complement lines. The bank widens by that channel, one ring side for each region, the
    project's ring-to-ring gap between an nfet and an n-well region, and the well's enclosure
    of its ring on the outer edge. The inverter nfets move under the O array, which holds both
    sets, and the complement inverters' pfets widen the inverter n-well. A complement line runs
    as a met2 trunk the bank's height and a met3 rail from its inverter, under the O array's
    middle, to the X array's channel."""
    block(d).validate()
    nfet = TrimmedComparator.of(d, unit_kind_x="n")
    pfet = TrimmedComparator.of(d, unit_kind_x="p")
    cv, _ = nfet.draw()
    cell = cv.bbox()
    bank = cv.regions["p arrays and inverter nfets"]
    wells = cv.regions["p inverter pfets"]
    x_array = cv.regions["xp array"]
    o_array = cv.regions["op array"]
    bits_x = len(pfet.complement_rows("p")["n"])

    # One side's bank, widened
    channel = 2 * CHANNEL_CLEAR + (bits_x - 1) * TRUNK_PITCH
    rings = 2 * (RING_CLEAR + TAP_W)
    enclosure = rule("difftap.10")
    wider = channel + rings + REGION_GAP + enclosure
    column = x_array.w + CHANNEL_CLEAR + channel + RING_CLEAR + TAP_W
    gap = GROUP_GAP + 0.3
    pfets = sum(row_width(row) for row in pfet.complement_rows("p")["p"]) + bits_x * gap
    nfets = sum(row_width(row) for row in (*nfet.driver_rows("p")["n"],
                                           *pfet.complement_rows("p")["n"])) \
        + (2 * bits_x - 1) * gap
    if nfets > o_array.w:
        raise ValueError(f"the inverter nfets, {nfets:.1f} um, do not fit under the O array, "
                         f"{o_array.w:.1f} um")
    side = {"complement channel and rings": wider * bank.h,
            "well enclosure above and below": 2 * enclosure * column,
            "complement inverter pfets": pfets * wells.h}
    area = {item: 2 * value for item, value in side.items()}
    area["total"] = sum(area.values())

    # A complement line: wire, and the devices on it
    coefficients = wiring_coefficients(pdk_root)
    trunk = bank.h
    rail = o_array.w / 2 + wider
    wire = (trunk * (coefficients["m2_areacap"] * TRUNK_W + 2 * coefficients["m2_perimeter"])
            + rail * (coefficients["m3_areacap"] * RAIL_H + 2 * coefficients["m3_perimeter"]))
    # Devices on each complement line over a full swing, units' overlaps with their node at
    # the supply, and the complement inverter's gates that each control line gains
    kit = read_kit(pdk_root)
    vdd = corner.vdd
    lines, gates = [], []
    for k in range(bits_x):
        net = f"dp[{k}]"
        units = sum(1 for dev in drawn(pfet) if dev.name.startswith("CAPXP")
                    and dev.g == "xp" and dev.d == net)
        overlaps = 2 * units * overlap(kit, "p", Fet(pfet.unit_w_x, pfet.unit_l))
        lines.append(junction(pfet, corner, net, vdd, 0.0) + overlaps)
        gates.append(sum(gate(kit, kind, Fet(getattr(pfet, f"driver_{kind}").w,
                                             getattr(pfet, f"driver_{kind}").l,
                                             pfet.driver_fingers(k))) for kind in "np"))
    return {
        "cell_um2": cell.w * cell.h,
        "area_um2": area,
        "lines_added": 2 * bits_x,
        "wire_f": wire,
        "wire_um": {"met2": trunk, "met3": rail},
        "complement_line_devices_f": lines,
        "control_line_gates_f": gates,
        "added_f": 2 * (bits_x * wire + sum(gates)),
    }


# The candidates' hand figures, for the sizing report

DELAY_LIMIT_NS = spec_row("delay")["max"]


def seven_bit_report(candidates, floor: bool = True, pdk_root: str | None = None) -> dict:
    """The figures of every candidate (about, sizes) keyed by its index from 1, the cost of pfet
    X units for those that have them, and the floor about the first candidate without and with
    the delay row."""
    designs = [d for _, d in candidates]
    if not designs:
        raise ValueError("no candidates given")
    out = {"points": [p.name for p in SEVEN_BIT_POINTS],
           "energy_point": dataclasses.asdict(ENERGY_POINT),
           "delay_point": dataclasses.asdict(DELAY_POINT),
           "step_limit_mv": STEP_LIMIT_MV, "range_limit_mv": RANGE_LIMIT_MV,
           "candidates": {}}
    with library(designs):
        for index, (about, d) in enumerate(candidates, 1):
            figures = {"about": about, **seven_bit_figures(d, pdk_root=pdk_root)}
            if unit_kind(d, "x") == "p" and d.unit_w_x:
                figures["pfet_x_cost"] = pfet_x_cost(d, pdk_root=pdk_root)
            out["candidates"][str(index)] = figures
    if floor:
        out["floor"] = floor_figures(designs[0], delay_limits=(None, DELAY_LIMIT_NS),
                                     pdk_root=pdk_root)
    return out
