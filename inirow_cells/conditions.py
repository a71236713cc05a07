"""Gate corners from the locked limits, and the bench conditions every comparator bench shares."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "comparator.limits.toml"

# Clock and bisection settings, in ns, ps, mV and fF, and ngspice's error control. A bisection
# cycle steps at most 100 ps: at 200 ps the schematic at ff_cold, whose latch decides within
# 0.5 ns of the X nodes' fall, took some decisions on the wrong side and read a negative trim
# step. The charge floor of the error control is set far below ngspice's default of 1e-14 C,
# because a trim unit adds about 1 fC to a node and under that floor the error control let
# thresholds on the extracted cell move by 0.07 mV at the 100 ps step.
SETTINGS = {
    "vcm": 0.9,
    "t_rise": 0.2,
    "t_edge": 50,
    "t_high": 10.0,
    "t_stop": 7.0,
    "t_long": 10.0,
    "t_step": 100,
    "t_step_timing": 100,
    "charge_tolerance": 1e-18,
    "relative_tolerance": 1e-3,
    "energy_step": 20,
    "load_ff": 20,
    "resolution": 0.02,
    "max_steps": 17,
    "search_tries": 7,
    "check_tolerance": 0.05,
    "overdrive": 1.0,
    "swing": 10.0,
    "cycles": 8,
    "clock_fingers": 1,
    "driver_edge": 200,
    "clock_wn": 1.0,
    "clock_wp": 2.0,
}

# The long window of an undecided cycle ends before the clock falls
assert SETTINGS["t_long"] < SETTINGS["t_rise"] + SETTINGS["t_high"]


class ConditionsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def bracket_mv(bits: int) -> float:
    """Full bisection bracket: every code's largest step, 1.2 mV, and 20 mV beyond."""
    return (2 ** bits - 1) * 1.2 + 20


def read_limits(path: Path = LIMITS) -> dict:
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConditionsError(f"{path}: {error}") from None


def read_corners(path: Path = LIMITS) -> dict[str, Corner]:
    corners = {}
    for table in read_limits(path).get("corner", []):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]),
                            float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ConditionsError(f"{path}: corner {table!r} is incomplete ({error})") from None
        corners[corner.name] = corner
    if not corners:
        raise ConditionsError(f"{path} holds no [[corner]] table")
    return corners


def spec_row(name: str, path: Path = LIMITS) -> dict:
    """One [[spec]] row of the limits by its name."""
    for row in read_limits(path).get("spec", []):
        if row.get("name") == name:
            return row
    raise ConditionsError(f"{path} holds no spec row {name!r}")


CORNERS = read_corners()
