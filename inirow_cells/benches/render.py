"""ngspice bench decks of the trimmed comparator, rendered from their templates."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..netlist.render import environment

ENV = environment(Path(__file__).parent / "templates")

BENCHES = ("trim_ends", "trim_sweep", "delay", "energy")

# Clock and bisection settings shared by every bench, in ns, ps, mV and fF
SETTINGS = {
    "vcm": 0.9,
    "t_rise": 0.2,
    "t_edge": 50,
    "t_high": 10.0,
    "t_stop": 7.0,
    "t_long": 10.0,
    "t_step": 200,
    "t_step_timing": 100,
    "energy_step": 20,
    "load_ff": 20,
    "resolution": 0.02,
    "max_steps": 17,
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


def bracket_mv(bits: int) -> float:
    """Full bisection bracket: (2^B - 1) x 1.2 mV + 20 mV (architecture section 4)."""
    return (2 ** bits - 1) * 1.2 + 20


def render_bench(name: str, design, **changes) -> str:
    top = 2 ** design.bits - 1
    values = dict(SETTINGS, bits=design.bits, top=top, first=-top, last=top,
                  bracket=bracket_mv(design.bits))
    values.update(changes)
    return ENV.get_template(f"{name}.sp.j2").render(**values)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.benches.render")
    parser.add_argument("--out", default="build/benches")
    args = parser.parse_args(argv)
    from ..cells import CELLS      # here, because the sizing code reads SETTINGS
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in BENCHES:
        path = out / f"{name}.sp"
        path.write_text(render_bench(name, CELLS["trimmed_comparator"]))
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
