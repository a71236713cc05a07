"""Trimmed StrongARM comparator, composed from the primitives (architecture section 2)."""
from __future__ import annotations

from dataclasses import dataclass

from .. import DesignError
from ..draw.mos import Device, Island, MosRow, check_length
from ..primitives.cc_pair import CcPair
from ..primitives.moscap_array import MoscapArray, ctrl
from ..tech import DEVICES

NFET = DEVICES["n"]["model"]
PFET = DEVICES["p"]["model"]


def trim_pin(side: str, k: int) -> str:
    return f"t{side}[{k}]"


def control_line(side: str, k: int) -> str:
    return f"c{side}[{k}]"


@dataclass(frozen=True)
class Fet:
    """One device of the core: finger width and length (um), fingers."""
    w: float
    l: float
    fingers: int = 1

    def check(self, where: str, kind: str) -> None:
        check_length(where, "w", self.w, DEVICES[kind]["w_min"])
        check_length(where, "l", self.l, DEVICES[kind]["l_min"])
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise DesignError(f"{where}: fingers = {self.fingers!r} is not a whole number >= 1")


@dataclass(frozen=True)
class TrimmedComparator:
    """Sizes of the trimmed comparator, in um, chosen in sizing/design.py. The input pair is a
    CcPair (fingers a side, a multiple of 4). A trim bit k has 2^k units of unit_w_x on its
    side's X node and 2^k units of unit_w_o on its O node, so X:O is one ratio for every bit.
    driver_units is the number of trim units that one finger of each control-line inverter
    device serves."""
    about = "trimmed StrongARM comparator with nfet MOS-capacitor trim arrays and SR latch"
    tail: Fet
    pair: Fet
    latch_n: Fet
    latch_p: Fet
    reset: Fet
    unit_l: float
    unit_w_x: float
    unit_w_o: float
    driver_n: Fet
    driver_p: Fet
    driver_units: int
    buffer_n: Fet
    buffer_p: Fet
    nor_n: Fet
    nor_p: Fet
    name: str = "trimmed_comparator"
    bits: int = 6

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
            fet.check(f"{self.name}.{part}", kind)
        self.input_pair().validate()
        for array in self.arrays().values():
            array.validate()
        if isinstance(self.driver_units, bool) or not isinstance(self.driver_units, int) \
                or self.driver_units < 1:
            raise DesignError(f"{self.name}: driver_units = {self.driver_units!r} is not >= 1")

    def input_pair(self) -> CcPair:
        return CcPair(name=f"{self.name}_pair", w=self.pair.w, l=self.pair.l,
                      fingers=self.pair.fingers)

    def pair_row(self) -> MosRow:
        """The input pair's row on the comparator's nets, drawn and netlisted alike."""
        nets = {"D1": "xp", "D2": "xn", "G1": "INP", "G2": "INN", "S": "tail", "VSS": "VSS"}
        row = self.input_pair().row()
        islands = tuple(Island(i.w, tuple(nets[g] for g in i.gates), i.sides,
                               tuple(nets[s] for s in i.segments)) for i in row.islands)
        return MosRow("n", row.l, islands, up=("xp", "xn"), down=("tail",), body="VSS")

    def arrays(self) -> dict[str, MoscapArray]:
        """The four trim arrays by node."""
        return {node: MoscapArray(name=f"{self.name}_{node}", l=self.unit_l, bits=self.bits,
                                  w=self.unit_w_x if node[0] == "x" else self.unit_w_o)
                for node in ("xp", "op", "xn", "on")}

    def draw(self):
        from .comparator_layout import draw
        self.validate()
        return draw(self)

    def driver_fingers(self, k: int) -> int:
        """Fingers of each device of bit k's control-line inverter, in step with the bit's units.
        The pfet scales too: an off bit's line is held only by its pfet, and a weak hold lets
        the line follow the node and shrink the off units' load, which broke the 31 to 32 step."""
        return max(1, -(-2 ** k // self.driver_units))

    def devices(self) -> list[Device]:
        out: list[Device] = []

        def fet(name: str, d: str, g: str, s: str, kind: str, size: Fet, count: int = 0):
            body = "VSS" if kind == "n" else "VDD"
            model = NFET if kind == "n" else PFET
            for f in range(count or size.fingers):
                out.append(Device(f"{name}_{f}", d, g, s, body, model, size.w, size.l))

        # Input pair with its dummies
        out += self.pair_row().devices("PAIR_M")

        # Tail switch and regenerative latch
        fet("TAIL", "tail", "CLK", "VSS", "n", self.tail)
        fet("LNP", "op", "on", "xp", "n", self.latch_n)
        fet("LNN", "on", "op", "xn", "n", self.latch_n)
        fet("LPP", "op", "on", "VDD", "p", self.latch_p)
        fet("LPN", "on", "op", "VDD", "p", self.latch_p)

        # Reset switches
        for node in ("xp", "xn", "op", "on"):
            fet(f"RST{node.upper()}", node, "CLK", "VDD", "p", self.reset)

        # Trim arrays, each bit on both nodes of its side
        for node, array in self.arrays().items():
            side = node[1]
            for d in array.devices():
                nets = {array.node: node, "VSS": "VSS",
                        **{ctrl(k): control_line(side, k) for k in range(self.bits)}}
                out.append(Device(f"CAP{node.upper()}_{d.name}", nets[d.d], nets[d.g],
                                  nets[d.s], d.b, d.model, d.w, d.l))

        # Control-line inverters: trim bit high turns its units on
        for side in "pn":
            for k in range(self.bits):
                t, c = trim_pin(side, k), control_line(side, k)
                fet(f"DRVN{side.upper()}{k}", c, t, "VSS", "n", self.driver_n,
                    self.driver_fingers(k))
                fet(f"DRVP{side.upper()}{k}", c, t, "VDD", "p", self.driver_p,
                    self.driver_fingers(k))

        # Output buffers: OP falling sets OUTP
        fet("BUFNP", "setp", "op", "VSS", "n", self.buffer_n)
        fet("BUFPP", "setp", "op", "VDD", "p", self.buffer_p)
        fet("BUFNN", "setn", "on", "VSS", "n", self.buffer_n)
        fet("BUFPN", "setn", "on", "VDD", "p", self.buffer_p)

        # SR latch of two NOR gates
        for out_net, set_net, other in (("OUTN", "setp", "OUTP"), ("OUTP", "setn", "OUTN")):
            tag = out_net[-1]
            fet(f"NORA{tag}", out_net, set_net, "VSS", "n", self.nor_n)
            fet(f"NORB{tag}", out_net, other, "VSS", "n", self.nor_n)
            fet(f"NORC{tag}", f"nor{tag.lower()}", set_net, "VDD", "p", self.nor_p)
            fet(f"NORD{tag}", out_net, other, f"nor{tag.lower()}", "p", self.nor_p)
        return out
