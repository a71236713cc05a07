"""ngspice bench decks of the trimmed comparator, rendered from their templates."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..conditions import SETTINGS, bracket_mv
from ..netlist.render import environment

ENV = environment(Path(__file__).parent / "templates")

BENCHES = ("trim_ends", "trim_sweep", "delay", "energy")



class RenderError(ValueError):
    pass


def render_bench(name: str, bits: int, env=ENV, **changes) -> str:
    top = 2 ** bits - 1
    values = dict(SETTINGS, bits=bits, top=top, first=-top, last=top, bracket=bracket_mv(bits))
    values.update(changes)
    # the sweep's searched codes that are measured again on the full bracket
    values.setdefault("checked", [code for code in (0, (top + 1) // 2, top)
                                  if values["first"] + 1 < code <= values["last"]])
    return env.get_template(f"{name}.sp.j2").render(**values)


def trim_bits(netlist: Path, cell: str = "trimmed_comparator") -> int:
    """Trim bits a side, counted from the tp[k] ports of the built cell's subcircuit."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise RenderError(f"{netlist}: {error.strerror}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            bits = sum(1 for port in fields[2:] if re.fullmatch(r"tp\[\d+\]", port))
            if not bits or any(f"tn[{k}]" not in fields for k in range(bits)):
                raise RenderError(f"{netlist}: {cell} has no matching tp and tn ports")
            return bits
    raise RenderError(f"{netlist}: no subcircuit {cell}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.benches.render")
    parser.add_argument("--out", default="build/benches")
    parser.add_argument("--netlist", default="build/spice/trimmed_comparator.spice")
    args = parser.parse_args(argv)
    try:
        bits = trim_bits(Path(args.netlist))
    except RenderError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in BENCHES:
        path = out / f"{name}.sp"
        path.write_text(render_bench(name, bits))
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
