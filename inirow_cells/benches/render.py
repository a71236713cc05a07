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

# The ports that the benches' instance line connects, in its order, before tp[k] and tn[k]
FIXED_PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN")
MOST_BITS = 8


class RenderError(ValueError):
    pass


def check_bits(bits, error: type[Exception] = RenderError) -> int:
    """Trim bits a side, a whole number 1 to MOST_BITS as the comparator allows."""
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= MOST_BITS:
        raise error(f"bits = {bits!r} is not a whole number 1 to {MOST_BITS}")
    return bits


def check_codes(values: dict) -> None:
    # A code past the top would set bits that the cell does not have
    top = values["top"]
    codes = [values["first"], values["last"], *values.get("codes", [])]
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not -top <= code <= top:
            raise RenderError(f"code {code!r} is not a whole number -{top} to {top}")
    if values["first"] >= values["last"]:
        raise RenderError(f"first code {values['first']} is not below last code {values['last']}")


def render_bench(name: str, bits: int, env=ENV, **changes) -> str:
    top = 2 ** check_bits(bits) - 1
    values = dict(SETTINGS, bits=bits, top=top, first=-top, last=top, bracket=bracket_mv(bits))
    values.update(changes)
    check_codes(values)

    # the sweep's searched codes that are measured again on the full bracket
    values.setdefault("checked", checked_codes(top, values["first"], values["last"]))
    return env.get_template(f"{name}.sp.j2").render(**values)


def checked_codes(top: int, first: int, last: int) -> list[int]:
    """Code 0, the carry into the top bit and the top code, where the sweep searches them."""
    return [code for code in dict.fromkeys((0, (top + 1) // 2, top)) if first + 1 < code <= last]


def trim_bits(netlist: Path, cell: str = "trimmed_comparator") -> int:
    """Trim bits a side, from the ports of the built cell's subcircuit. The benches connect
    the cell by position, so its ports must come in their order."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise RenderError(f"{netlist}: {error.strerror}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            bits = sum(1 for port in ports if re.fullmatch(r"tp\[\d+\]", port))
            if not bits:
                raise RenderError(f"{netlist}: {cell} has no tp ports")
            try:
                check_bits(bits)
            except RenderError as error:
                raise RenderError(f"{netlist}: {cell}: {error}") from None
            wanted = [*FIXED_PORTS, *(f"t{side}[{k}]" for side in "pn" for k in range(bits))]
            if ports != wanted:
                raise RenderError(f"{netlist}: {cell} has ports {' '.join(ports)}, not the "
                                  f"benches' {' '.join(wanted)}")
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
