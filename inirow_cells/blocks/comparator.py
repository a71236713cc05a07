"""Trimmed StrongARM comparator, composed from the primitives."""
from __future__ import annotations

from dataclasses import dataclass

from .. import DesignError
from ..draw.mos import Device, Island, MosRow, check_length
from ..primitives.cc_pair import CcPair
from ..primitives.moscap_array import MoscapArray, ctrl
from ..sizes import COMPARATOR, ComparatorSizes, Fet
from ..tech import DEVICES
from .comparator_layout import draw


def trim_pin(side: str, k: int) -> str:
    return f"t{side}[{k}]"


def control_line(side: str, k: int) -> str:
    return f"c{side}[{k}]"


def complement_line(side: str, k: int) -> str:
    return f"d{side}[{k}]"


def check_fet(where: str, kind: str, fet: Fet) -> None:
    check_length(where, "w", fet.w, DEVICES[kind]["w_min"])
    check_length(where, "l", fet.l, DEVICES[kind]["l_min"])
    if isinstance(fet.fingers, bool) or not isinstance(fet.fingers, int) or fet.fingers < 1:
        raise DesignError(f"{where}: fingers = {fet.fingers!r} is not a whole number >= 1")


def one(kind: str, size: Fet, gates, segments, up, down, side: str = "top") -> MosRow:
    """One island of fingers of one size."""
    body = "VSS" if kind == "n" else "VDD"
    return MosRow(kind, size.l, (Island(size.w, tuple(gates), (side,) * len(gates),
                                        tuple(segments)),),
                  up=tuple(up), down=tuple(down), body=body)


def fingers_between(kind: str, size: Fet, gate: str, out: str, rail: str | None = None,
                    side: str = "top", fingers: int | None = None) -> MosRow:
    """Fingers of one gate between a rail (the outer segments, default the body's supply)
    and an output, alternately: an inverter half, the tail switch, a latch half."""
    rail = rail or ("VSS" if kind == "n" else "VDD")
    count = fingers or size.fingers
    segments = [rail if j % 2 == 0 else out for j in range(count + 1)]
    return one(kind, size, [gate] * count, segments, [out], [rail], side)


def mirrored(row: MosRow) -> MosRow:
    """The row drawn right to left."""
    islands = tuple(Island(i.w, i.gates[::-1], i.sides[::-1], i.segments[::-1])
                    for i in row.islands[::-1])
    return MosRow(row.kind, row.l, islands, row.up, row.down, row.body)


def nor_row(kind: str, size: Fet, gates: tuple[str, str], sides: tuple[str, str],
            segments: tuple[str, str, str], up, down) -> MosRow:
    body = "VSS" if kind == "n" else "VDD"
    return MosRow(kind, size.l, (Island(size.w, gates, sides, segments),), up=tuple(up),
                  down=tuple(down), body=body)


@dataclass(frozen=True)
class TrimmedComparator(ComparatorSizes):
    """The comparator drawn and netlisted from its sizes. Every device is a finger of a row,
    and the layout draws the same rows, so the schematic carries the drawn diffusion."""
    about = "trimmed StrongARM comparator with nfet MOS-capacitor trim arrays and SR latch"
    name: str = "trimmed_comparator"

    @classmethod
    def of(cls, sizes: ComparatorSizes, **changes) -> "TrimmedComparator":
        return cls(**{**sizes.values(), **changes})

    @property
    def ports(self) -> tuple[str, ...]:
        trims = [trim_pin(s, k) for s in "pn" for k in range(self.bits)]
        return ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", *trims)

    def core(self) -> dict[str, tuple[str, Fet]]:
        return {"tail": ("n", self.tail), "latch_n": ("n", self.latch_n),
                "latch_p": ("p", self.latch_p), "reset": ("p", self.reset),
                "driver_n": ("n", self.driver_n), "driver_p": ("p", self.driver_p),
                "buffer_n": ("n", self.buffer_n), "buffer_p": ("p", self.buffer_p),
                "nor_n": ("n", self.nor_n), "nor_p": ("p", self.nor_p)}

    def validate(self) -> None:
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or not 1 <= self.bits <= 8:
            raise DesignError(f"{self.name}: bits = {self.bits!r} is not a whole number 1 to 8")
        for part, (kind, fet) in self.core().items():
            check_fet(f"{self.name}.{part}", kind, fet)
        for part in ("reset", "nor_n", "nor_p"):
            if getattr(self, part).fingers != 1:
                raise DesignError(f"{self.name}.{part}: drawn with one finger only")
        self.input_pair().validate()
        if not self.unit_w_o:
            raise DesignError(f"{self.name}: unit_w_o = 0, but the O nodes must carry units")
        split = self.low_bits_on_x
        if isinstance(split, bool) or not isinstance(split, int) or not 0 <= split < self.bits:
            raise DesignError(f"{self.name}: low_bits_on_x = {split!r} is not 0 to {self.bits - 1}")
        if split and not self.unit_w_x:
            raise DesignError(f"{self.name}: low_bits_on_x = {split} with no X units")
        if self.unit_kind_x not in ("n", "p"):
            raise DesignError(f"{self.name}: unit_kind_x = {self.unit_kind_x!r} is not n or p")
        for array in self.arrays().values():
            array.validate()
        if isinstance(self.driver_units, bool) or not isinstance(self.driver_units, int) \
                or self.driver_units < 1:
            raise DesignError(f"{self.name}: driver_units = {self.driver_units!r} is not >= 1")

    def input_pair(self) -> CcPair:
        return CcPair(name=f"{self.name}_pair", w=self.pair.w, l=self.pair.l,
                      fingers=self.pair.fingers)

    def pair_row(self) -> MosRow:
        """The input pair's row on the comparator's nets."""
        nets = {"D1": "xp", "D2": "xn", "G1": "INP", "G2": "INN", "S": "tail", "VSS": "VSS"}
        row = self.input_pair().row()
        islands = tuple(Island(i.w, tuple(nets[g] for g in i.gates), i.sides,
                               tuple(nets[s] for s in i.segments)) for i in row.islands)
        return MosRow("n", row.l, islands, up=("xp", "xn"), down=("tail",), body="VSS")

    def rows(self) -> dict[str, MosRow]:
        """Every row of the core by name, in the bands the layout stacks."""
        return {
            # nfet logic band: SR latch nfets, buffers, tail switch
            "nor_n_left": nor_row("n", self.nor_n, ("setp", "OUTP"), ("top", "bottom"),
                                  ("VSS", "OUTN", "VSS"), ["OUTN"], ["VSS"]),
            "buffer_n_left": fingers_between("n", self.buffer_n, "op", "setp"),
            "tail": fingers_between("n", self.tail, "CLK", "tail", side="bottom"),
            "buffer_n_right": mirrored(fingers_between("n", self.buffer_n, "on", "setn")),
            "nor_n_right": nor_row("n", self.nor_n, ("OUTN", "setn"), ("bottom", "top"),
                                   ("VSS", "OUTP", "VSS"), ["OUTP"], ["VSS"]),

            # input pair, then the latch nfets
            "pair": self.pair_row(),
            "latch_n_left": fingers_between("n", self.latch_n, "on", "op", rail="xp"),
            "latch_n_right": mirrored(fingers_between("n", self.latch_n, "op", "on", rail="xn")),

            # latch pfets, then reset switches with the buffers' and SR latch's pfets
            "latch_p_left": fingers_between("p", self.latch_p, "on", "op"),
            "latch_p_right": mirrored(fingers_between("p", self.latch_p, "op", "on")),
            "nor_p_left": nor_row("p", self.nor_p, ("setp", "OUTP"), ("top", "bottom"),
                                  ("VDD", "norn", "OUTN"), ["OUTN"], ["norn", "VDD"]),
            "buffer_p_left": fingers_between("p", self.buffer_p, "op", "setp"),
            "reset_left": one("p", self.reset, ["CLK", "CLK"], ["xp", "VDD", "op"],
                              ["xp", "op"], ["VDD"]),
            "reset_right": mirrored(one("p", self.reset, ["CLK", "CLK"], ["xn", "VDD", "on"],
                                        ["xn", "on"], ["VDD"])),
            "buffer_p_right": mirrored(fingers_between("p", self.buffer_p, "on", "setn")),
            "nor_p_right": nor_row("p", self.nor_p, ("OUTN", "setn"), ("bottom", "top"),
                                   ("OUTP", "norp", "VDD"), ["OUTP"], ["norp", "VDD"]),
        }

    def driver_rows(self, side: str) -> dict[str, list[MosRow]]:
        """Control-line inverters of one side by device kind, bit 0 first: trim bit high
        pulls its line low and turns its units on."""
        return {kind: [fingers_between(kind, getattr(self, f"driver_{kind}"), trim_pin(side, k),
                                       control_line(side, k), fingers=self.driver_fingers(k))
                       for k in range(self.bits)]
                for kind in "np"}

    def complement_rows(self, side: str) -> dict[str, list[MosRow]]:
        """Inverters from each control line to its complement line, which pfet X units
        need: the line is high while the bit is on. None with nfet X units."""
        if self.unit_kind_x == "n" or not self.unit_w_x:
            return {}
        return {kind: [fingers_between(kind, getattr(self, f"driver_{kind}"),
                                       control_line(side, k), complement_line(side, k),
                                       fingers=self.driver_fingers(k))
                       for k in range(self.low_bits_on_x or self.bits)]
                for kind in "np"}

    def arrays(self) -> dict[str, MoscapArray]:
        """The four trim arrays by node, each with the bits it carries."""
        widths = {"x": self.unit_w_x, "o": self.unit_w_o}
        split = self.low_bits_on_x
        spans = {"x": (0, split or self.bits), "o": (split, self.bits)}
        kinds = {"x": self.unit_kind_x, "o": "n"}
        return {node: MoscapArray(name=f"{self.name}_{node}", l=self.unit_l,
                                  first=spans[node[0]][0], bits=spans[node[0]][1],
                                  w=widths[node[0]], kind=kinds[node[0]])
                for node in ("xp", "op", "xn", "on") if widths[node[0]]}

    def draw(self):
        self.validate()
        if self.unit_kind_x != "n":
            raise DesignError(f"{self.name}: pfet X arrays are not drawn yet")
        return draw(self)

    def driver_fingers(self, k: int) -> int:
        """Fingers of each device of bit k's control-line inverter, in step with the bit's units.
        The pfet scales too: an off bit's line is held only by its pfet, and a weak hold lets
        the line follow the node and shrink the off units' load, which broke the 31 to 32 step."""
        return max(1, -(-2 ** k // self.driver_units))

    def devices(self) -> list[Device]:
        out: list[Device] = []
        for name, row in self.rows().items():
            out += row.devices(f"{name.upper()}_")

        # Trim arrays, each bit on both nodes of its side
        for node, array in self.arrays().items():
            side = node[1]
            line = control_line if array.kind == "n" else complement_line
            nets = {array.node: node, array.rail: array.rail,
                    **{ctrl(k): line(side, k) for k in range(self.bits)}}
            for d in array.devices():
                out.append(Device(f"CAP{node.upper()}_{d.name}", nets[d.d], nets[d.g],
                                  nets[d.s], d.b, d.model, d.w, d.l, d.ad, d.as_, d.pd, d.ps))

        for side in "pn":
            for kind, rows in self.driver_rows(side).items():
                for k, row in enumerate(rows):
                    out += row.devices(f"DRV{kind.upper()}{side.upper()}{k}_")
            for kind, rows in self.complement_rows(side).items():
                for k, row in enumerate(rows):
                    out += row.devices(f"CMP{kind.upper()}{side.upper()}{k}_")
        return out


def main() -> int:
    """Print the cell's area and the area of each region."""
    cv, _ = TrimmedComparator.of(COMPARATOR).draw()
    whole = cv.bbox()
    print(f"cell: {whole.w:.2f} x {whole.h:.2f} um = {whole.w * whole.h:.0f} um2")
    for name, box in cv.regions.items():
        print(f"{name}: {box.w:.2f} x {box.h:.2f} um = {box.w * box.h:.0f} um2")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
