"""Hand equations of the trimmed comparator, on the kit's device figures at each corner."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from scipy.optimize import brentq
from scipy.stats import norm

from ..blocks.comparator import TrimmedComparator
from ..conditions import CORNERS as GATE_CORNERS, SETTINGS, spec_row
from ..sizes import COMPARATOR, Fet
from . import kit_devices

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


# Devices at a corner

@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float


def block(d) -> TrimmedComparator:
    """The block of a set of sizes, whose rows carry the drawn diffusion of each node."""
    return d if isinstance(d, TrimmedComparator) else TrimmedComparator.of(d)


def device_sizes(d) -> dict[str, tuple[str, Fet]]:
    """Every device size of the comparator by name, one finger each."""
    units = {f"unit_{node}": ("n", Fet(w, d.unit_l))
             for node, w in (("x", d.unit_w_x), ("o", d.unit_w_o)) if w}
    return {"pair": ("n", d.pair), **units, **block(d).core()}


@lru_cache(maxsize=16)
def drawn(d) -> tuple:
    """The block's fingers, each with its nets and drawn diffusion."""
    return tuple(block(d).devices())


@lru_cache(maxsize=64)
def _table(sizes: tuple, corner: Corner) -> kit_devices.Table:
    return kit_devices.table(list(sizes), kit_devices.Corner(corner.process, corner.vdd,
                                                             corner.temp))


def devices(d, corner: Corner) -> kit_devices.Table:
    """The kit's device figures at this corner for every size the design uses."""
    sizes = tuple(kit_devices.Size(name, kind, fet.w, fet.l)
                  for name, (kind, fet) in sorted(device_sizes(d).items()))
    return _table(sizes, corner)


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
    table = devices(d, corner)
    units = 0.0
    count = units_on(d, node, 2 ** d.bits - 1, low_bits)
    if count:
        units = count * table.unit_capacitance(f"unit_{node}", corner.vdd, high, low)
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
    table = devices(d, corner)
    unit = f"unit_{node}"
    return (table.unit_capacitance(unit, 0.0, high, low)
            - table.unit_capacitance(unit, corner.vdd, high, low))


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
                 driver=0.0, other=0.0,
                 clock=(clock_capacitance(kit, d, corner) + wired("CLK")) * vdd ** 2)
    parts["total"] = sum(parts.values())
    return parts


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
