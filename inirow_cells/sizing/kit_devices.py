"""Device figures of the kit's 1.8 V fets at a corner, from one ngspice run."""
from __future__ import annotations

import fcntl
import hashlib
import json
import math
import re
import shutil
import subprocess
import time
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.interpolate import RegularGridInterpolator

from ..benches import run as benches_run
from ..netlist.render import environment
from ..tech import DEVICES

KIT = benches_run.KIT
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BUILD = Path(__file__).resolve().parents[2] / "build" / "sizing" / "devices"
ENV = environment(Path(__file__).parent / "templates")
TEMPLATE = "devices.sp.j2"
CACHE = "table.json"
FORMAT = 1

# Grid axes, V
VGS_STEP = 0.025
VDS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.75, 0.9, 1.2, 1.5)
VSB = (0.0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)

# BSIM4 values per size
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vgs", "vds")

# BSIM4 values per capacitor unit
UNIT_QUANTITIES = ("qg", "cgso", "cgdo", "cgbo")

# Junction probes, um and um^2
PROBE_W = 1.0
PROBE_L = 0.15
PROBE_AREA = 100.0       # um^2
PROBE_PERIMETER = 100.0  # um
PROBES = {"area": (PROBE_AREA, 0.0), "perimeter": (0.0, PROBE_PERIMETER), "bare": (0.0, 0.0)}

# Time-out: model loading, then each instance at each swept point, some 8 times a run here
LOAD_SECONDS = 30.0
POINT_SECONDS = 5e-4

ERROR_LINE = re.compile(r"\berror\b|\babort|\bfatal\b|singular matrix|timestep too small"
                        r"|no convergence|iteration limit|can't find|not found", re.IGNORECASE)


class KitTableError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    """One finger of a kit fet; w and l in um."""
    name: str
    kind: str
    w: float
    l: float


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float


# Inputs

def check_sizes(sizes: tuple[Size, ...]) -> None:
    if not sizes:
        raise KitTableError("no sizes given")
    names = [size.name for size in sizes]
    for size in sizes:
        if not re.fullmatch(r"\w+", size.name):
            raise KitTableError(f"size name {size.name!r} is not one word")
        if size.kind not in DEVICES:
            raise KitTableError(f"size {size.name}: kind {size.kind!r} is not n or p")
        limits = DEVICES[size.kind]
        for length, least in ((size.w, limits["w_min"]), (size.l, limits["l_min"])):
            if not (math.isfinite(length) and length >= least - 1e-9):
                raise KitTableError(f"size {size.name}: {length} um is below the kit's "
                                    f"{least} um")
        if names.count(size.name) > 1:
            raise KitTableError(f"size name {size.name!r} given twice")


def check_corner(corner: Corner) -> None:
    if corner.process not in PROCESSES:
        raise KitTableError(f"process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    if not (math.isfinite(corner.vdd) and VDS[-1] < corner.vdd <= 2.0):
        raise KitTableError(f"vdd {corner.vdd} V is outside ({VDS[-1]}, 2.0] V")
    if not (math.isfinite(corner.temp) and -55.0 <= corner.temp <= 150.0):
        raise KitTableError(f"temperature {corner.temp} C is outside -55..150 C")


def kit_root(pdk_root: str | None = None) -> Path:
    try:
        return benches_run.kit_root(pdk_root).resolve()
    except benches_run.BenchError as error:
        raise KitTableError(str(error)) from None


def kit_library(root: Path) -> Path:
    return root / KIT / "sky130.lib.spice"


# Grid

def gate_axis(vdd: float) -> np.ndarray:
    # Steps of vdd/n rather than 25 mV so that vdd itself is a grid point at every corner
    steps = math.ceil(vdd / VGS_STEP - 1e-9)
    axis = np.arange(steps + 1) * (vdd / steps)
    axis[-1] = vdd
    return axis


def drain_axis(vdd: float) -> np.ndarray:
    return np.array([v for v in VDS if v < vdd - 1e-9] + [vdd])


def body_axis(vdd: float) -> np.ndarray:
    return np.array([v for v in VSB if v < vdd - 1e-9])


def number(value: float) -> str:
    return f"{value:.12g}" if value != 0 else "0"


# Deck

def sweep(axis: np.ndarray) -> dict[str, str]:
    # Stop half a step past the end: ngspice adds up the rounded step, and with the end
    # itself as the stop the last point falls past it at some vdd and is not run
    step = axis[1] - axis[0]
    return {"stop": number(axis[-1] + step / 2), "step": number(step)}


def vector(instance_name: str, kind: str, quantity: str) -> str:
    # The kit's fets are subcircuits around one BSIM4 device named after the model
    return f"@m.{instance_name}.m{DEVICES[kind]['model']}[{quantity}]"


@dataclass(frozen=True)
class Plan:
    """What the deck runs and the files and vectors it writes."""
    deck: str
    blocks: list[dict]
    levels: list[dict]
    devices: list[dict]
    units: list[dict]
    probes: list[dict]
    points: int


def plan(sizes: tuple[Size, ...], corner: Corner, library: Path) -> Plan:
    vgs = gate_axis(corner.vdd)

    # Sizes
    devices = []
    for index, size in enumerate(sizes):
        name = f"xd{index}"
        devices.append({"size": size.name, "instance": name, "kind": size.kind,
                        "model": DEVICES[size.kind]["model"], "w": number(size.w),
                        "l": number(size.l),
                        "vectors": [vector(name, size.kind, q) for q in QUANTITIES]})

    # Capacitor units, one per nfet size
    units = []
    for index, size in enumerate(s for s in sizes if s.kind == "n"):
        name = f"xu{index}"
        units.append({"size": size.name, "instance": name, "model": DEVICES["n"]["model"],
                      "w": number(size.w), "l": number(size.l),
                      "vectors": {q: vector(name, "n", q) for q in UNIT_QUANTITIES}})

    # Junction probes
    probes = []
    for kind in ("n", "p"):
        for shape, (area, perimeter) in PROBES.items():
            name = f"xj{kind}{shape}"
            probes.append({"kind": kind, "shape": shape, "instance": name,
                           "model": DEVICES[kind]["model"], "w": number(PROBE_W),
                           "l": number(PROBE_L), "ad": number(area), "pd": number(perimeter),
                           "vector": vector(name, kind, "capbd")})

    # Sweeps and their files
    size_vectors = [v for d in devices for v in d["vectors"]]
    blocks = []
    for vsb in body_axis(corner.vdd):
        for vds in drain_axis(corner.vdd):
            blocks.append({"file": f"grid{len(blocks)}.dat", "vds": float(vds),
                           "vsb": float(vsb), "vd": number(vds), "vb": number(-vsb),
                           "vectors": size_vectors})
    node_vectors = ([v for u in units for v in u["vectors"].values()]
                    + [p["vector"] for p in probes])
    levels = [{"file": f"node_{state}.dat", "state": state, "control": number(control),
               "vectors": node_vectors}
              for state, control in (("on", 0.0), ("off", corner.vdd))]

    deck = ENV.get_template(TEMPLATE).render(
        corner={"process": corner.process, "vdd": number(corner.vdd),
                "temp": number(corner.temp)},
        library=str(library), devices=devices, units=units, probes=probes,
        saved=size_vectors + node_vectors, blocks=blocks, levels=levels,
        sweep=sweep(vgs))
    points = len(vgs) * (len(blocks) * len(devices) + len(levels) * (len(units) + len(probes)))
    return Plan(deck, blocks, levels, devices, units, probes, points)


# ngspice

def time_out(points: int) -> float:
    return LOAD_SECONDS + POINT_SECONDS * points


def simulate(folder: Path, deck: str, points: int, pdk_root: str | None = None) -> str:
    """Runs deck.sp in folder on one thread and returns ngspice's output; points is the
    count of instance operating points the deck solves, the basis of its time-out."""
    root = kit_root(pdk_root)
    if not deck.startswith("*"):
        raise KitTableError("the deck does not start with a title line")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(root / KIT / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    # One thread, bounded time, stdout and stderr in two files
    seconds = time_out(points)
    try:
        process = benches_run.start(folder)
        process.wait(timeout=seconds)
    except benches_run.BenchError as error:
        raise KitTableError(str(error)) from None
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise KitTableError(f"{folder}: ngspice ran past {seconds:.0f} s") from None

    # Exit status and printed errors, on both streams
    try:
        text, err = benches_run.streams(folder)
    except benches_run.BenchError as error:
        raise KitTableError(str(error)) from None
    errors = [line.strip() for line in (text + "\n" + err).splitlines()
              if ERROR_LINE.search(line)]
    if process.returncode != 0:
        said = f": {errors[0]!r}" if errors else ""
        raise KitTableError(f"{folder}: ngspice exit status {process.returncode}{said}")
    if errors:
        raise KitTableError(f"{folder}: ngspice printed {errors[0]!r}")
    return text


# Output

def read_data(path: Path, names: list[str], scale: np.ndarray) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitTableError(f"{path}: {error}") from None
    if not lines:
        raise KitTableError(f"{path} is empty")

    # Header
    header = [field.lower() for field in lines[0].split()]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header[1:]]
    if missing:
        raise KitTableError(f"{path}: vector {missing[0]} is missing")
    if header[1:] != wanted:
        raise KitTableError(f"{path}: the header does not name the vectors in the order "
                            f"written")

    # Rows
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != len(names) + 1:
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise KitTableError(f"{path}:{line_number}: garbled line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise KitTableError(f"{path}:{line_number}: not a finite number in {line.strip()!r}")
        rows.append(values)

    if len(rows) != len(scale):
        raise KitTableError(f"{path}: {len(rows)} sweep points where {len(scale)} were run")
    data = np.array(rows)
    if np.max(np.abs(data[:, 0] - scale)) > 1e-6:
        raise KitTableError(f"{path}: the sweep points are not those of the grid")
    return {name: data[:, index + 1] for index, name in enumerate(names)}


def terminal(values: dict[str, np.ndarray], vgs: np.ndarray, vds: float) -> dict[str, np.ndarray]:
    """Conductances at the pins from BSIM4's, which are taken behind the kit's source and
    drain diffusion resistance (nrs, nrd times rsh, some 75 ohm at w 1 um)."""
    current = values["id"]
    source_drop = vgs - values["vgs"]
    drain_drop = (vds - values["vds"]) - source_drop
    factor = 1 + ((values["gm"] + values["gds"] + values["gmbs"]) * source_drop
                  + values["gds"] * drain_drop) / current
    if not np.all(np.isfinite(factor) & (factor > 1 - 1e-4)):
        raise KitTableError("internal node voltages do not fit a series resistance")
    return {"id": current, "gm": values["gm"] / factor, "gds": values["gds"] / factor,
            "gmb": values["gmbs"] / factor}


def collect(folder: Path, run: Plan, corner: Corner) -> dict:
    vgs, vds, vsb = gate_axis(corner.vdd), drain_axis(corner.vdd), body_axis(corner.vdd)
    shape = (len(vgs), len(vds), len(vsb))
    sizes = {}
    for device in run.devices:
        sizes[device["size"]] = {"kind": device["kind"], "w": float(device["w"]),
                                 "l": float(device["l"]),
                                 **{q: np.empty(shape) for q in ("id", "gm", "gds", "gmb")},
                                 "vth": np.empty(shape[1:])}

    # Sizes
    for block in run.blocks:
        data = read_data(folder / block["file"], block["vectors"], vgs)
        i = int(np.flatnonzero(np.isclose(vds, block["vds"]))[0])
        k = int(np.flatnonzero(np.isclose(vsb, block["vsb"]))[0])
        for device in run.devices:
            values = dict(zip(QUANTITIES, (data[v] for v in device["vectors"])))
            if not np.all(values["id"] > 0):
                raise KitTableError(f"{folder / block['file']}: {device['instance']} drain "
                                    f"current is not positive throughout")
            entry = sizes[device["size"]]
            for quantity, array in terminal(values, vgs, block["vds"]).items():
                entry[quantity][:, i, k] = array
            # No current flows at vgs 0, so the internal biases there are those applied
            entry["vth"][i, k] = values["vth"][0]

    # Units and junction probes
    nodes, units = {}, {u["size"]: {} for u in run.units}
    for level in run.levels:
        data = read_data(folder / level["file"], level["vectors"], vgs)
        nodes[level["state"]] = data
        for unit in run.units:
            values = {q: data[v] for q, v in unit["vectors"].items()}
            # BSIM4's qg leaves out the overlap charge. The kit's overlap is linear (cgsl and
            # cgdl 0), so it is added as the overlap capacitances times the bias.
            units[unit["size"]][level["state"]] = (
                values["qg"] + (values["cgso"] + values["cgdo"]) * (vgs - float(level["control"]))
                + values["cgbo"] * vgs)
    junctions = {kind: {p["shape"]: nodes["on"][p["vector"]] for p in run.probes
                        if p["kind"] == kind} for kind in ("n", "p")}
    return {"vgs": vgs, "vds": vds, "vsb": vsb, "sizes": sizes, "units": units,
            "junctions": junctions}


# Cache

def encode(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: encode(item) for key, item in value.items()}
    return value


def decode(data: dict) -> dict:
    arrays = {"vgs", "vds", "vsb", "id", "gm", "gds", "gmb", "vth", "on", "off", "area",
              "perimeter", "bare"}
    out = {}
    for key, item in data.items():
        if isinstance(item, dict):
            out[key] = decode(item)
        elif key in arrays:
            array = np.array(item, dtype=float)
            if not np.all(np.isfinite(array)):
                raise ValueError(f"{key} holds a number that is not finite")
            out[key] = array
        else:
            out[key] = item
    return out


def cache_key(sizes: tuple[Size, ...], corner: Corner, library: Path, deck: str) -> dict:
    return {"format": FORMAT, "sizes": [asdict(size) for size in sizes],
            "corner": asdict(corner), "kit": str(library),
            "deck": hashlib.sha256(deck.encode()).hexdigest()}


def load(path: Path, key: dict) -> Table | None:
    """The cached table when its key is this one; a garbled cache is an error."""
    if not path.is_file():
        return None
    try:
        stored = json.loads(path.read_text())
        if stored["key"] != key:
            return None
        return Table(Corner(**key["corner"]), decode(stored["data"]), float(stored["seconds"]),
                     path.parent)
    except (OSError, ValueError, KeyError, TypeError, KitTableError) as error:
        raise KitTableError(f"{path}: garbled cache ({error}); delete it to rerun") from None


def store(path: Path, key: dict, table: Table) -> None:
    # Through a temporary file, so that a killed run leaves no half-written cache
    text = json.dumps({"key": key, "seconds": table.seconds, "data": encode(table.data)})
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)


# Table

def check_shapes(data: dict) -> None:
    axes = (data["vgs"], data["vds"], data["vsb"])
    for axis in axes:
        if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise KitTableError("a grid axis is not ascending")
    grid = tuple(len(axis) for axis in axes)
    shapes = [(entry[q].shape, grid) for entry in data["sizes"].values()
              for q in ("id", "gm", "gds", "gmb")]
    shapes += [(entry["vth"].shape, grid[1:]) for entry in data["sizes"].values()]
    shapes += [(entry[state].shape, grid[:1]) for entry in data["units"].values()
               for state in ("on", "off")]
    shapes += [(data["junctions"][kind][shape].shape, grid[:1]) for kind in ("n", "p")
               for shape in PROBES]
    if any(shape != wanted for shape, wanted in shapes):
        raise KitTableError("an array does not have the shape of the grid")


def freeze(data: dict) -> None:
    # Read-only, because lru_cache hands the same table to every caller
    for item in data.values():
        if isinstance(item, dict):
            freeze(item)
        elif isinstance(item, np.ndarray):
            item.flags.writeable = False


class Table:
    """Figures of one finger of each size at one corner; magnitudes, positive for both kinds
    (vgs of a pfet is its vsg), SI units."""

    def __init__(self, corner: Corner, data: dict, seconds: float, folder: Path):
        self.corner = corner
        self.data = data
        self.seconds = seconds
        self.folder = Path(folder)
        self.vgs, self.vds, self.vsb = data["vgs"], data["vds"], data["vsb"]
        check_shapes(data)
        freeze(data)
        self.interpolators = {}
        for name, entry in data["sizes"].items():
            for quantity in ("id", "gm", "gds", "gmb"):
                self.interpolators[name, quantity] = RegularGridInterpolator(
                    (self.vgs, self.vds, self.vsb), entry[quantity], bounds_error=True)
            self.interpolators[name, "vth"] = RegularGridInterpolator(
                (self.vds, self.vsb), entry["vth"], bounds_error=True)

    @property
    def sizes(self) -> list[str]:
        return list(self.data["sizes"])

    def lookup(self, name: str, quantity: str, point: tuple[float, ...],
               axes: tuple[np.ndarray, ...], labels: tuple[str, ...]) -> float:
        if name not in self.data["sizes"]:
            raise KitTableError(f"no size {name!r} in the table")
        for value, axis, label in zip(point, axes, labels):
            if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
                raise KitTableError(f"{label} {value} V is outside the grid "
                                    f"{axis[0]:g}..{axis[-1]:g} V")
        point = tuple(min(max(v, a[0]), a[-1]) for v, a in zip(point, axes))
        return float(self.interpolators[name, quantity](np.array([point]))[0])

    def figure(self, name: str, quantity: str, vgs: float, vds: float, vsb: float) -> float:
        return self.lookup(name, quantity, (vgs, vds, vsb), (self.vgs, self.vds, self.vsb),
                           ("vgs", "vds", "vsb"))

    def id(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """Drain current, A."""
        return self.figure(name, "id", vgs, vds, vsb)

    def gm(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        return self.figure(name, "gm", vgs, vds, vsb)

    def gds(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        return self.figure(name, "gds", vgs, vds, vsb)

    def gmb(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        return self.figure(name, "gmb", vgs, vds, vsb)

    def vth(self, name: str, vsb: float, vds: float = 0.05) -> float:
        """BSIM4's vth, V."""
        return self.lookup(name, "vth", (vds, vsb), (self.vds, self.vsb), ("vds", "vsb"))

    def swing(self, v_high: float, v_low: float) -> None:
        vdd = self.corner.vdd
        if not (-1e-9 <= v_low < v_high <= vdd + 1e-9):
            raise KitTableError(f"swing {v_high} V to {v_low} V is not a fall within 0..{vdd} V")

    def unit_capacitance(self, name: str, control: float, v_high: float, v_low: float) -> float:
        """Average gate capacitance, F, of an nfet unit with source and drain on a control
        line at control V (0 on, vdd off) while its gate falls from v_high to v_low."""
        if name not in self.data["units"]:
            raise KitTableError(f"no nfet size {name!r} in the table")
        if abs(control) < 1e-6:
            charge = self.data["units"][name]["on"]
        elif abs(control - self.corner.vdd) < 1e-6:
            charge = self.data["units"][name]["off"]
        else:
            raise KitTableError(f"control {control} V is neither 0 nor vdd {self.corner.vdd} V")
        self.swing(v_high, v_low)
        node = self.vgs
        return float((np.interp(v_high, node, charge) - np.interp(v_low, node, charge))
                     / (v_high - v_low))

    def junction_capacitance(self, kind: str, v_high: float, v_low: float) -> tuple[float, float]:
        """Average junction capacitance per um^2 of drawn ad and per um of drawn pd, F,
        while the reverse bias falls from v_high to v_low."""
        if kind not in self.data["junctions"]:
            raise KitTableError(f"junction kind {kind!r} is not n or p")
        self.swing(v_high, v_low)
        probes = self.data["junctions"][kind]
        node = self.vgs
        figures = []
        for shape, drawn in (("area", PROBE_AREA), ("perimeter", PROBE_PERIMETER)):
            capacitance = (probes[shape] - probes["bare"]) / drawn
            charge = cumulative_trapezoid(capacitance, node, initial=0.0)
            figures.append(float((np.interp(v_high, node, charge)
                                  - np.interp(v_low, node, charge)) / (v_high - v_low)))
        return figures[0], figures[1]


def table(sizes: list[Size], corner: Corner, folder: Path | None = None,
          pdk_root: str | None = None) -> Table:
    """One ngspice run for all sizes at the corner, cached in folder and in memory."""
    sizes = tuple(sizes)
    check_sizes(sizes)
    check_corner(corner)
    root = kit_root(pdk_root)
    folder = None if folder is None else Path(folder).resolve()
    return cached_table(sizes, corner, folder, root)


@lru_cache(maxsize=32)
def cached_table(sizes: tuple[Size, ...], corner: Corner, folder: Path | None,
                 root: Path) -> Table:
    library = kit_library(root)
    run = plan(sizes, corner, library)
    key = cache_key(sizes, corner, library, run.deck)
    if folder is None:
        digest = hashlib.sha256(json.dumps(key, sort_keys=True).encode()).hexdigest()
        folder = BUILD / digest[:16]
    cached = load(folder / CACHE, key)
    if cached is not None:
        return cached

    # Two processes that want one table share its folder, so the first runs it under a lock
    # and the second reads its cache.
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        cached = load(folder / CACHE, key)
        if cached is not None:
            return cached

        # Fresh run
        for stale in [*folder.glob("*.dat"), folder / CACHE]:
            stale.unlink(missing_ok=True)
        began = time.monotonic()
        simulate(folder, run.deck, run.points, str(root))
        seconds = time.monotonic() - began
        result = Table(corner, collect(folder, run, corner), seconds, folder)
        store(folder / CACHE, key, result)
        return result
