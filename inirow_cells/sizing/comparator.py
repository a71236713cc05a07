"""Hand equations of the trimmed comparator and the sizes the study chose."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from scipy.optimize import brentq
from scipy.stats import norm

from ..conditions import CORNERS as GATE_CORNERS, SETTINGS, spec_row
from .design import COMPARATOR, ComparatorSizes, Fet

BOLTZMANN = 1.380649e-23      # J/K
EPSILON_OX = 3.9 * 8.854e-12  # F/m

# Square-law parameters that the kit does not state as such: our hand values for sky130
# 1.8 V devices, judged against the kit's simulated figures in doc/sizing.md
MOBILITY_COX = {"n": 270e-6, "p": 60e-6}                     # A/V^2 at 27 C, tt
VTH = {"n": 0.48, "p": 0.45}                                   # |V| at 27 C, tt
PROCESS_SHIFT = {"t": (0.0, 1.0), "s": (0.04, 0.9), "f": (-0.04, 1.1)}   # (dVth V, mobility)
VTH_TEMPCO = -0.8e-3                                           # V/K, both kinds
BODY = (0.5, 0.8)            # body factor gamma (V^0.5) and 2 phi_F (V), nfet
CRITICAL_FIELD = 5e6         # V/m, velocity saturation of short channels
MOBILITY_EXPONENT = -1.5
DRAIN_LENGTH = 0.29           # um of diffusion beside a gate, contact to gate edge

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
    """Per kind: matching constant (V um), geometry factor of delvto, oxide (m), overlap
    (F/m), junction area (F/m^2) and gate-side sidewall (F/m)."""
    a_vt: dict
    geometry: dict
    tox: dict
    overlap: dict
    junction: dict
    sidewall: dict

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
    tt = _read(combined / "continuous/parameters_fet_tt.spice")
    out = {k: {} for k in ("a_vt", "geometry", "tox", "overlap", "junction", "sidewall")}
    for kind, junction in (("n", "nsd_pw"), ("p", "psd_nw")):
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
        out["sidewall"][kind] = _number(r"cjswgs = \{([0-9.eE+-]+)\*", sub, f"{kind}fet cjswgs")
        out["junction"][kind] = _number(rf"sw_{junction}_cj = \{{([0-9.eE+-]+)\+", tt,
                                        f"{kind} junction capacitance")
    return Kit(**out)


# Devices at a corner

@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    def vth(self, kit: Kit, kind: str) -> float:
        letter = self.process[0 if kind == "n" else 1]
        return VTH[kind] + PROCESS_SHIFT[letter][0] + VTH_TEMPCO * (self.temp - 27)

    def mobility_cox(self, kind: str) -> float:
        letter = self.process[0 if kind == "n" else 1]
        kelvin = (self.temp + 273.15) / 300.15
        return MOBILITY_COX[kind] * PROCESS_SHIFT[letter][1] * kelvin ** MOBILITY_EXPONENT


def beta(corner: Corner, kind: str, fet: Fet) -> float:
    """A/V^2 of all fingers."""
    return corner.mobility_cox(kind) * fet.w / fet.l * fet.fingers


# Capacitances, in F

def overlap(kit: Kit, kind: str, fet: Fet) -> float:
    return kit.overlap[kind] * fet.w * 1e-6 * fet.fingers


def gate(kit: Kit, kind: str, fet: Fet) -> float:
    return kit.cox(kind) * fet.w * fet.l * fet.fingers + 2 * overlap(kit, kind, fet)


def junction(kit: Kit, kind: str, fet: Fet, sides: float) -> float:
    """Drain or source junction of `sides` diffusion strips of the finger width."""
    area = fet.w * DRAIN_LENGTH * sides * 1e-12
    return kit.junction[kind] * area + kit.sidewall[kind] * fet.w * 1e-6 * sides


def unit_on(kit: Kit, d: ComparatorSizes, corner: Corner, node: str) -> float:
    """Added capacitance of one trim unit turned on, averaged over the node's full swing:
    the channel holds charge only while the node is above the unit's threshold."""
    w = d.unit_w_x if node == "x" else d.unit_w_o
    channel = kit.cox("n") * w * d.unit_l
    return channel * max(0.0, 1 - corner.vth(kit, "n") / corner.vdd)


def unit_off(kit: Kit, d: ComparatorSizes, node: str) -> float:
    w = d.unit_w_x if node == "x" else d.unit_w_o
    return 2 * kit.overlap["n"] * w * 1e-6


def node_capacitance(kit: Kit, d: ComparatorSizes, corner: Corner, node: str) -> float:
    """X (input-pair drain) or O (latch output) node at code 0, every trim unit off."""
    units = 2 ** d.bits - 1
    reset = junction(kit, "p", d.reset, 1) + overlap(kit, "p", d.reset)
    if node == "x":
        pair = Fet(d.pair.w, d.pair.l, d.pair.fingers)
        return (junction(kit, "n", pair, pair.fingers / 2) + overlap(kit, "n", pair)
                + junction(kit, "n", d.latch_n, d.latch_n.fingers) + reset
                + units * unit_off(kit, d, "x"))
    latch = (junction(kit, "n", d.latch_n, d.latch_n.fingers)
             + junction(kit, "p", d.latch_p, d.latch_p.fingers)
             + gate(kit, "n", d.latch_n) + gate(kit, "p", d.latch_p))
    buffer = gate(kit, "n", d.buffer_n) + gate(kit, "p", d.buffer_p)
    return latch + buffer + reset + units * unit_off(kit, d, "o")


# Operating point of the preamplifying phase

def pair_overdrive(kit: Kit, d: ComparatorSizes, corner: Corner) -> tuple[float, float]:
    """(Vov of the input pair, pair current) with the tail switch in triode, in V and A.
    The pair's source rises until the tail carries its current, so the pair sees body effect
    and the short tail loses current to velocity saturation."""
    vthn = corner.vth(kit, "n")
    pair, tail = beta(corner, "n", d.pair), beta(corner, "n", d.tail)
    gamma, phi = BODY

    def vth_pair(vs: float) -> float:
        return vthn + gamma * (math.sqrt(phi + vs) - math.sqrt(phi))

    def balance(vs: float) -> float:
        vov = max(0.0, VCM - vs - vth_pair(vs))
        ipair = pair * vov ** 2 / (1 + vov / (CRITICAL_FIELD * d.pair.l * 1e-6))
        itail = tail * ((corner.vdd - vthn) * vs - vs * vs / 2) \
            / (1 + vs / (CRITICAL_FIELD * d.tail.l * 1e-6))
        return ipair - itail

    top = brentq(lambda vs: VCM - vs - vth_pair(vs), 0.0, VCM)
    if top <= 0:
        raise ValueError(f"input pair off at {corner}: vcm {VCM} V below vth {vthn:.3f} V")
    vs = brentq(balance, 0.0, top)
    vov = VCM - vs - vth_pair(vs)
    return vov, pair * vov ** 2 / (1 + vov / (CRITICAL_FIELD * d.pair.l * 1e-6))


# Hand figures

def trim_step(kit, d, corner, code: int = 0) -> float:
    """Threshold change (V) of one LSB at `code`: dV ~ (Vov/2) dC/C on X and O."""
    vov, _ = pair_overdrive(kit, d, corner)
    total = 0.0
    for node in ("x", "o"):
        c = node_capacitance(kit, d, corner, node) + abs(code) * unit_on(kit, d, corner, node)
        total += vov / 2 * unit_on(kit, d, corner, node) / c
    return total


def trim_range(kit, d, corner) -> float:
    """Threshold (V) at the top code, by the same law with the load it adds."""
    vov, _ = pair_overdrive(kit, d, corner)
    top = 2 ** d.bits - 1
    total = 0.0
    for node in ("x", "o"):
        c = node_capacitance(kit, d, corner, node)
        added = top * unit_on(kit, d, corner, node)
        total += vov / 2 * math.log(1 + added / c)
    return total


def integration(kit, d, corner) -> tuple[float, float]:
    """(time in s, gain) of the preamplifying phase: X falls by one nfet threshold."""
    vov, current = pair_overdrive(kit, d, corner)
    c_x = node_capacitance(kit, d, corner, "x")
    time = c_x * corner.vth(kit, "n") / (current / 2)
    gm = 2 * (current / 2) / vov
    return time, gm * time / c_x


def regeneration_tau(kit, d, corner) -> float:
    """C_out / gm of the latch's nfet and pfet at half supply (s)."""
    gm = (beta(corner, "n", d.latch_n) * (corner.vdd / 2 - corner.vth(kit, "n"))
          + beta(corner, "p", d.latch_p) * (corner.vdd / 2 - corner.vth(kit, "p")))
    if gm <= 0:
        raise ValueError(f"latch off at half supply at {corner}")
    return node_capacitance(kit, d, corner, "o") / gm


def output_delay(kit, d, corner) -> float:
    """Buffer and NOR into the 20 fF load, 0.69 R C each (s)."""
    r_nor = 1 / (beta(corner, "p", d.nor_p) / 2 * (corner.vdd - corner.vth(kit, "p")))
    r_buffer = 1 / (beta(corner, "p", d.buffer_p) * (corner.vdd - corner.vth(kit, "p")))
    c_set = gate(kit, "n", d.nor_n) + gate(kit, "p", d.nor_p)
    return 0.69 * (r_buffer * c_set + r_nor * LOAD)


def decision_time(kit, d, corner, code: int = 0) -> float:
    """CLK to output at 1 mV overdrive (s)."""
    time, gain = integration(kit, d, corner)
    start = gain * OVERDRIVE
    tau = regeneration_tau(kit, d, corner)
    return time + tau * math.log(corner.vdd / 2 / start) + output_delay(kit, d, corner)


def noise_rms(kit, d, corner) -> float:
    """Input-referred kT/C of the two X nodes, through the preamplifying gain (V rms)."""
    kelvin = corner.temp + 273.15
    _, gain = integration(kit, d, corner)
    return math.sqrt(2 * BOLTZMANN * kelvin / node_capacitance(kit, d, corner, "x")) / gain


def offset_sigma(kit, d, corner) -> dict:
    """Untrimmed offset sigma (V): input pair, latch pairs through the preamplifying gain."""
    _, gain = integration(kit, d, corner)
    pair = math.sqrt(2) * kit.sigma_vth("n", d.pair)
    latch_n = math.sqrt(2) * kit.sigma_vth("n", d.latch_n) / gain
    latch_p = math.sqrt(2) * kit.sigma_vth("p", d.latch_p) / gain
    return {"pair": pair, "latch_n": latch_n, "latch_p": latch_p,
            "total": math.sqrt(pair ** 2 + latch_n ** 2 + latch_p ** 2)}


def load_mismatch(kit, d, corner, code: int) -> float:
    """Offset sigma (V) from the on units' vth spread at `code`: each unit's charge moves by
    Cox W L dVth, which is a capacitance error of Cox W L dVth / vdd."""
    if code == 0:
        return 0.0
    vov, _ = pair_overdrive(kit, d, corner)
    unit = Fet(d.unit_w_x, d.unit_l, 1)
    error = kit.cox("n") * unit.w * unit.l * kit.sigma_vth("n", unit) / corner.vdd
    c = node_capacitance(kit, d, corner, "x")
    return vov / 2 * math.sqrt(2 * abs(code)) * error / c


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


def figures(d: ComparatorSizes | None = None, pdk_root: str | None = None) -> dict:
    """Hand figures at every gate corner, in mV, ns and fF."""
    d = d or COMPARATOR
    kit = read_kit(pdk_root)
    top = 2 ** d.bits - 1
    out = {}
    for name, (process, vdd, temp) in CORNERS.items():
        corner = Corner(process, vdd, temp)
        vov, current = pair_overdrive(kit, d, corner)
        out[name] = {
            "vov_mv": vov * 1e3,
            "c_x_ff": node_capacitance(kit, d, corner, "x") * 1e15,
            "c_o_ff": node_capacitance(kit, d, corner, "o") * 1e15,
            "lsb_mv": trim_step(kit, d, corner) * 1e3,
            "step_top_mv": trim_step(kit, d, corner, top) * 1e3,
            "range_mv": trim_range(kit, d, corner) * 1e3,
            "tau_ps": regeneration_tau(kit, d, corner) * 1e12,
            "decision_ns": decision_time(kit, d, corner) * 1e9,
            "noise_mv": noise_rms(kit, d, corner) * 1e3,
            "offset_mv": offset_sigma(kit, d, corner)["total"] * 1e3,
        }
    return out


def summary(d: ComparatorSizes | None = None, pdk_root: str | None = None) -> dict:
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
